# Sequencer flow settings

export DESIGN_NAME = azo_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(AZO_ROOT)/rtl/azo_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(AZO_ROOT)/flow/azo_seq.sdc

# Time both Liberty corners during repair
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Size the die
# The core is 100 um on a side, the least that holds the platform's power ring.
export DIE_AREA      = 0 0 136 139
export CORE_AREA     = 17.76 18.9 118.08 120.96
export PLACE_DENSITY = 0.6

# Keep the pins off the left and right edges
# The power ring's via stacks reach Metal3 0.5 um inside those edges at every rail, and
# a pin beside one left the detailed router a spacing fault that took it minutes to clear.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Put the tracks on the cell grid
export MAKE_TRACKS   = $(AZO_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(AZO_ROOT)/flow/fastroute.tcl

# Keep the clock tree under the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decaps ahead of the detailed router
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(AZO_ROOT)/flow/fill.tcl

# Skip what the figures do not use
export SKIP_REPORT_METRICS = 1

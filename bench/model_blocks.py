"""Block runs behind the real-number model: decks and what they print"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import testpath as tp  # noqa: E402

# Port order of each block, as its subcircuit names them
SIXPORT = ("tone", "dut", "p3", "p4", "p5", "p6")
SWITCH = ("ant", "test", "com")
LNA = ("in", "out")
DETECTOR = ("in3", "in4", "in5", "in6")

# Excitation of each ac run; the LNA and the detectors share the bias, so they are driven in turn
RUNS = [
    {"sixport": 1, "switch": 1, "det": 1},
    {"sixport": 2, "switch": 2, "det": 2},
    {"sixport": 3, "switch": 3, "det": 3},
    {"sixport": 4, "lna": 1},
    {"sixport": 5, "lna": 2},
    {"sixport": 6, "det": 4},
]

# Detector sweep: available power at each detector input, from 50 ohm
SWEEP_DBM = (-50, -40, -30, -20)
STEP_DBM = -30
STEP_STOP_NS = 60.0
STATE_NS = 24.0
WINDOW_NS = 4.0

PIN_PROBE_A = 1e-6
PIN_FREQ = 1e6

# det_en step: sw_test in each state, the edge, and the record after it
ENABLE_STATES = (("test", 1), ("reference", 0))
ENABLE_AT_NS = 1.0
ENABLE_NS = 250.0


def port_nodes():
    """Port nodes of every block in the small-signal deck, by block."""
    return {
        "sixport": [f"s_{p}" for p in SIXPORT],
        "switch_test": [f"wt_{p}" for p in SWITCH],
        "switch_normal": [f"wn_{p}" for p in SWITCH],
        "lna": [f"l_{p}" for p in LNA],
        "det": [f"d_{p}" for p in DETECTOR],
    }


def excited(run):
    """Nodes driven in one ac run."""
    nodes = port_nodes()
    driven = []
    if "sixport" in run:
        driven.append(nodes["sixport"][run["sixport"] - 1])
    if "switch" in run:
        driven += [nodes["switch_test"][run["switch"] - 1], nodes["switch_normal"][run["switch"] - 1]]
    if "lna" in run:
        driven.append(nodes["lna"][run["lna"] - 1])
    if "det" in run:
        driven.append(nodes["det"][run["det"] - 1])
    return driven


def ac_deck(env, pad):
    """Every block at 24.125 GHz, each port in 50 ohm, and the readout's resistance and capacitance."""
    nodes = port_nodes()
    every = [n for block in nodes.values() for n in block]
    lines = [
        "* azo model: blocks at 24.125 GHz and the readout at DC and 1 MHz",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {pad[0]}",
        *tp.wrappers(),
        "* blocks, each on its own ports",
        "xsix s_tone s_dut s_p3 s_p4 s_p5 s_p6 0 sixport",
        "xswt wt_ant wt_test wt_com swt vdd 0 spdt_switch",
        "xswn wn_ant wn_test wn_com swn vdd 0 spdt_switch",
        "xbias iref den vb idet vcas vdd 0 bias",
        "xlna l_in l_out vb vdd 0 lna",
        "xdet d_in3 d_in4 d_in5 d_in6 o3 o3d o4 o4d o5 o5d o6 o6d idet vcas vdd 0 det_array",
        "xmux o3 o3d o4 o4d o5 o5d o6 o6d sel3 sel4 sel5 sel6 tp_p tp_n vdd 0 test_mux",
        "* ports in 50 ohm",
    ]
    for node in every:
        lines += [f"v_{node} {node}_src 0 dc 0 ac 0", f"r_{node} {node}_src {node} 50"]
    lines += [
        "* supply, reference current and controls: test state, detectors on, pair 3 on the pins",
        "vdd vdd 0 {vdd}",
        "vref vdd_ref 0 {vdd}",
        "iref vdd_ref iref 100u",
        "rirefp vdd_ref iref 1meg",
        "vswt cswt 0 {vdd}", "rswt cswt swt 50",
        "vswn cswn 0 0", "rswn cswn swn 50",
        "vden cden 0 {vdd}", "rden cden den 50",
        "vsel3 csel3 0 {vdd}", "rsel3 csel3 sel3 50",
        "rsel4 sel4 0 50", "rsel5 sel5 0 50", "rsel6 sel6 0 50",
    ]
    lines += tp.pins(pad[1])
    lines += [
        "* probes of the readout",
        "iprobe_pin 0 pinp dc 0 ac 0",
        "iprobe_out 0 o3 dc 0",
        ".control",
    ]
    for number, run in enumerate(RUNS, start=1):
        driven = excited(run)
        for node in every:
            lines.append(f"alter @v_{node}[acmag] = {1 if node in driven else 0}")
        lines.append(f"ac lin 1 {tp.FREQ:.9g} {tp.FREQ:.9g}")
        fields = []
        for node in every:
            lines += [f"let re_{node} = real(v({node}))", f"let im_{node} = imag(v({node}))"]
            fields += [f"$&re_{node}", f"$&im_{node}"]
        lines.append(f"echo \"ac {number} " + ",".join(fields) + "\"")
        lines.append("destroy all")
    for node in every:
        lines.append(f"alter @v_{node}[acmag] = 0")
    lines += [
        "* pin admittance at 1 MHz",
        "alter @iprobe_pin[acmag] = 1",
        f"ac lin 1 {PIN_FREQ:g} {PIN_FREQ:g}",
        "let y_pin = 1 / v(pinp)",
        "let g_pin = real(y_pin)",
        "let b_pin = imag(y_pin)",
        "echo \"pin_ac $&g_pin,$&b_pin\"",
        "destroy all",
        "alter @iprobe_pin[acmag] = 0",
        "* resistance to the pin and to the pair's output, from a small DC current",
        "op",
        "let pin0 = v(pinp)",
        "let out0 = v(o3)",
        "echo \"pin_dc0 $&pin0,$&out0\"",
        "destroy all",
        f"alter iprobe_pin dc = {PIN_PROBE_A:g}",
        "op",
        "let pin1 = v(pinp)",
        "echo \"pin_dc1 $&pin1\"",
        "destroy all",
        "alter iprobe_pin dc = 0",
        f"alter iprobe_out dc = {PIN_PROBE_A:g}",
        "op",
        "let out1 = v(o3)",
        "echo \"pin_dc2 $&out1\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_ac(text):
    """Port voltages of every ac run, by run number and node, and the readout probes."""
    nodes = [n for block in port_nodes().values() for n in block]
    runs = {}
    for match in re.finditer(r"^ac (\d+) (.*)$", text, re.M):
        values = [float(v) for v in match[2].split(",")]
        if len(values) != 2 * len(nodes):
            raise ValueError(f"unparsed ac line of run {match[1]}")
        runs[int(match[1])] = {n: complex(values[2 * k], values[2 * k + 1]) for k, n in enumerate(nodes)}
    if sorted(runs) != list(range(1, len(RUNS) + 1)):
        raise ValueError(f"expected {len(RUNS)} ac runs, found {len(runs)}")
    pin_ac = re.search(r"^pin_ac (\S+),(\S+)$", text, re.M)
    pin_dc = [re.search(rf"^pin_dc{k} (\S+)$", text, re.M) for k in range(3)]
    if not pin_ac or not all(pin_dc):
        raise ValueError("the readout probes printed nothing")
    dc = [float(v) for m in pin_dc for v in m[1].split(",")]
    return runs, [float(v) for v in pin_ac.groups()], dc


def detector_deck(env, points=tp.POINTS):
    """The detector array on its bias, each input from its own 50 ohm source.

    The mux is left out. Its off gates load the outputs, so the extracted time constant is 4%
    shorter without them (1.78 against 1.85 ns at tt), but they cost as much CPU as the detectors.
    """
    freq = tp.tone_frequency(points)
    lines = [
        "* azo model: detector array from 50 ohm sources, tone off, power sweep and tone step",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *tp.wrappers(),
        ".options reltol=1e-3",
        "xdet in3 in4 in5 in6 o3 o3d o4 o4d o5 o5d o6 o6d idet vcas vdd 0 det_array",
        "xbias iref den vb idet vcas vdd 0 bias",
        "* The LNA is left out, so the base feed vb ends open. At tt and 50 C ngspice found the",
        "* matrix singular at vb in every operating point, so 1 Gohm holds it (1 nA from vref).",
        "rvb vb 0 1g",
        "* tone into every detector from 50 ohm",
    ]
    for pair in tp.PAIRS:
        lines += [f"vin{pair} src{pair} 0 dc 0 sin(0 0 {freq:.9g})", f"rin{pair} src{pair} in{pair} 50"]
    lines += [
        "* supply, reference current and controls",
        "vdd vdd 0 {vdd}",
        "vref vdd_ref 0 {vdd}",
        "iref vdd_ref iref 100u",
        "rirefp vdd_ref iref 1meg",
        "vden cden 0 {vdd}", "rden cden den 50",
        ".control",
        "save " + " ".join(f"v(o{p}) v(o{p}d)" for p in tp.PAIRS),
    ]
    states = [(None, STATE_NS)] + [(dbm, STEP_STOP_NS if dbm == STEP_DBM else STATE_NS) for dbm in SWEEP_DBM]
    for dbm, stop in states:
        amplitude = 0.0 if dbm is None else tp.tone_amplitude(dbm)
        for pair in tp.PAIRS:
            lines.append(f"alter @vin{pair}[sin] = [ 0 {amplitude:.6g} {freq:.9g} 0 0 ]")
        step = 50e-12 if dbm is None else tp.time_step(points)
        lines.append(f"tran {step:.6g} {stop}n 0 {step:.6g}")
        start = STATE_NS - WINDOW_NS
        fields = []
        for pair in tp.PAIRS:
            # difference taken here, since echo prints six digits
            lines += [f"meas tran lit{pair} avg v(o{pair}) from={start}n to={STATE_NS}n",
                      f"meas tran dum{pair} avg v(o{pair}d) from={start}n to={STATE_NS}n",
                      f"let pair{pair} = lit{pair} - dum{pair}"]
            fields += [f"$&pair{pair}", f"$&dum{pair}"]
        if dbm == STEP_DBM:
            lines.append("wrdata step.dat " + " ".join(f"v(o{p})-v(o{p}d)" for p in tp.PAIRS))
        lines.append("let points = length(time)")
        fields.append("$&points")
        lines.append(f"echo \"det {'' if dbm is None else dbm},{','.join(fields)}\"")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_detector(text):
    """Rows of the detector deck: tone (None when off), pair reading and dummy output of each pair, points."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("det "):
            continue
        cells = line[4:].split(",")
        if len(cells) != 2 + 2 * len(tp.PAIRS):
            raise ValueError(f"unparsed detector row: {line}")
        try:
            values = [float(c) for c in cells[1:]]
        except ValueError:
            raise ValueError(f"a measure did not find its window: {line}") from None
        outputs = {pair: (values[2 * k], values[2 * k + 1]) for k, pair in enumerate(tp.PAIRS)}
        rows.append({"dbm": float(cells[0]) if cells[0] else None, "outputs": outputs, "points": int(values[-1])})
    if len(rows) != 1 + len(SWEEP_DBM) or rows[0]["dbm"] is not None:
        raise ValueError(f"expected a tone-off row and {len(SWEEP_DBM)} sweep rows, found {len(rows)} rows")
    return rows


def enable_deck(env, points=tp.POINTS, record_ns=ENABLE_NS):
    """det_en stepped from 0 to VDD on the test path, with the tone into the matched load at com.

    The mux is left out, as in the detector deck. At tt it moved no pair's 1% settling by more
    than 0.1 ns and cost 27% more CPU (a 500 ns record of both states on the transistors).
    """
    lines = [
        "* azo model: det_en step on the test path, tone into the matched load at com",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *tp.wrappers(),
        ".options reltol=1e-3",
    ]
    lines += [line for line in tp.test_path() if not line.startswith("xmux ")]
    lines += [
        "* The LNA is left out, so vb is held as in the detector deck.",
        "rvb vb 0 1g",
        "* supply",
        "vdd vdd 0 {vdd}",
    ]
    edge = f"pwl(0 0 {ENABLE_AT_NS:g}n 0 {ENABLE_AT_NS + 0.1:g}n {{vdd}})"
    sources = tp.bench_sources(points, controls={"swt": 1})
    lines += [f"vc_den c_den 0 {edge}" if line.startswith("vc_den ") else line for line in sources]

    # Step det_en in each state of sw_test
    amplitude = tp.tone_amplitude(tp.TONE_DBM)
    step = tp.time_step(points)
    lines += [".control", "save " + " ".join(f"v(o{p}) v(o{p}d)" for p in tp.PAIRS),
              f"alter @vtone[sin] = [ 0 {amplitude:.6g} {tp.tone_frequency(points):.9g} 0 0 ]"]
    for name, sw_test in ENABLE_STATES:
        lines += [
            f"alter vc_swt dc = {env['vdd'] if sw_test else 0}",
            f"tran {step:.6g} {ENABLE_AT_NS + record_ns:g}n 0 {step:.6g}",
            f"wrdata enable_{name}.dat " + " ".join(f"v(o{p})-v(o{p}d)" for p in tp.PAIRS),
            "let points = length(time)",
            f"echo \"enable {name},$&points\"",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_enable(text):
    """Time points of the det_en step in each state, by state."""
    found = dict(re.findall(r"^enable (\w+),(\d+)$", text, re.M))
    if sorted(found) != sorted(name for name, _ in ENABLE_STATES):
        raise ValueError(f"expected a det_en step in the states {[n for n, _ in ENABLE_STATES]}, found {sorted(found)}")
    return {name: int(points) for name, points in found.items()}

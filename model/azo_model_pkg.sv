// Shared parameters and helpers of the real-number model

`timescale 1ps/1fs

package azo_model_pkg;

  // Waves are complex amplitudes in sqrt(mW), so |a|^2 is the power in mW.
  // A block passes on a new outgoing wave after WAVE_DELAY, and only when it has moved by
  // more than WAVE_TOL, so the network relaxes to its steady state and then goes quiet.
  localparam realtime WAVE_DELAY = 0.001;  // 1 fs
  localparam real WAVE_TOL = 1e-12;

  // Filters step a share of their time constant and stop within FILTER_TOL of their target
  localparam int FILTER_STEPS = 25;
  localparam real FILTER_TOL = 1e-9;

  // Read one value from a file of "name value" lines
  function automatic real param(input string path, input string name);
    integer fd, count;
    string line, key;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "%s: cannot open the model parameters", path);
    while ($fgets(line, fd)) begin
      count = $sscanf(line, "%s %f", key, value);
      if (count == 2 && key == name) begin
        $fclose(fd);
        return value;
      end
    end
    $fclose(fd);
    $fatal(1, "%s: no parameter %s", path, name);
    return 0.0;
  endfunction

  // Absolute value of a real
  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

endpackage

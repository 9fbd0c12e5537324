// Reader of the block parameter file that the model takes at time 0.
`timescale 1ps/1fs

package isarclk_params;

  string path = "";

  // Every key is required: a missing file, key or number stops the run.
  function automatic real param(input string key);
    integer file, count;
    string line, name;
    real value;
    if (path == "" && !$value$plusargs("params=%s", path))
      $fatal(1, "no +params=FILE on the command line");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open parameter file %s", path);
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      name = "";
      if (count > 0 && $sscanf(line, "%s %f", name, value) == 2 && name == key) begin
        $fclose(file);
        return value;
      end
    end
    $fclose(file);
    $fatal(1, "no %s in parameter file %s", key, path);
    return 0.0;
  endfunction

  // Piecewise-linear through three or five points, extended linearly past both ends.
  function automatic real interpolate(input real x, input real x0, input real y0,
                                      input real x1, input real y1, input real x2, input real y2);
    if (x < x1)
      return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    return y1 + (y2 - y1) * (x - x1) / (x2 - x1);
  endfunction

endpackage

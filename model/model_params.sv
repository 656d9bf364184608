// -----------------------------------------------------------------------------
// model_params.sv    fitted parameter lookup for the model blocks
// -----------------------------------------------------------------------------

package model_params;

  // Every block reads its own names from the file given by +params=FILE, one
  // `name value` pair a line, with # starting a comment. A name that the file
  // does not hold stops the run. Once one is missing no file is read again,
  // because Icarus file reads stall while a $fatal is pending.
  bit failed = 1'b0;

  function automatic real param(input string name);
    string path, line, key;
    real   value;
    int    fd, fields;

    if (failed) return 0.0;
    if (!$value$plusargs("params=%s", path)) begin
      failed = 1'b1;
      $fatal(1, "model: no +params=FILE given (looking for %s)", name);
      return 0.0;
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      failed = 1'b1;
      $fatal(1, "model: cannot open parameter file %s", path);
      return 0.0;
    end

    while ($fgets(line, fd) != 0) begin
      key = "";
      fields = $sscanf(line, "%s %f", key, value);
      if (fields == 2 && key == name) begin
        $fclose(fd);
        return value;
      end
      line = "";
    end
    $fclose(fd);
    failed = 1'b1;
    $fatal(1, "model: parameter %s missing from %s", name, path);
    return 0.0;
  endfunction

  // Piecewise-linear table lookup, extrapolated from the end segments
  function automatic real table_lookup(input real x, input real xs[], input real ys[]);
    int k;
    int last;
    last = xs.size() - 1;
    if (last < 1) return 0.0;
    k = 0;
    while (k < last - 1 && x > xs[k + 1])
      k++;
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k]);
  endfunction

endpackage

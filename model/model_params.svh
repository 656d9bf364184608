// -----------------------------------------------------------------------------
// model_params.svh    fitted parameter lookup for the model blocks
// -----------------------------------------------------------------------------

// Every block reads its own names from the file given by +params=FILE, one
// `name value` pair a line, with # starting a comment. A name that the file
// does not hold stops the run.
function automatic real param(input string name);
  string path, line, key;
  real   value;
  int    fd, fields;

  if (!$value$plusargs("params=%s", path))
    $fatal(1, "model: no +params=FILE given (looking for %s)", name);
  fd = $fopen(path, "r");
  if (fd == 0)
    $fatal(1, "model: cannot open parameter file %s", path);

  while (!$feof(fd)) begin
    line = "";
    void'($fgets(line, fd));
    key = "";
    fields = $sscanf(line, "%s %f", key, value);
    if (fields == 2 && key == name) begin
      $fclose(fd);
      return value;
    end
  end
  $fclose(fd);
  $fatal(1, "model: parameter %s missing from %s", name, path);
  return 0.0;
endfunction

// Piecewise-linear table lookup, extrapolated from the end segments
function automatic real table_lookup(input real x, input real xs[], input real ys[]);
  int k;
  int last;
  last = xs.size() - 1;
  k = 0;
  while (k < last - 1 && x > xs[k + 1])
    k++;
  return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k]);
endfunction

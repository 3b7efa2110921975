// Real-number models of friar-clock: shared parameter reader.
// The parameter file is model/README.md's: one `key value` pair a line, SI units, `#` starts a
// comment. Its path comes from the plusarg +params=FILE. A key that a model needs and the file
// does not hold stops the run ($fatal): never a default.
`timescale 1ns/1fs
package rnm_pkg;
  function automatic string params_path();
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "rnm: no +params=FILE given");
    return path;
  endfunction

  function automatic real param(string key);
    string path, line, k;
    real   v;
    int    fd, n;
    path = params_path();
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "rnm: cannot open the parameter file %s", path);
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n > 0 && line.len() > 0 && line.getc(0) != "#") begin
        k = "";
        n = $sscanf(line, "%s %g", k, v);
        if (n == 2 && k == key) begin
          $fclose(fd);
          return v;
        end
      end
    end
    $fclose(fd);
    $fatal(1, "rnm: key '%s' missing from %s", key, path);
    return 0.0;
  endfunction

  // No time function here: $realtime in a package function could not be trusted under Verilator
  // (5.046 also rounds `$realtime * 1.0e-9` to whole ns: models write `$realtime / 1.0e9`); each
  // model reads $realtime itself (its own timescale, 1ns/1fs) and scales it to seconds.
endpackage

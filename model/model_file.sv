// Reader of the model's parameter file, named by the plusarg +params=FILE.
`timescale 1ps/1fs
package model_file;

  function automatic string path();
    string file;
    if (!$value$plusargs("params=%s", file))
      $fatal(1, "lane_model: no parameter file, give +params=FILE");
    return file;
  endfunction

  // Folder of the parameter file, so that files it names are found beside it
  function automatic string folder();
    string file;
    int i;
    file = path();
    for (i = file.len() - 1; i >= 0; i--)
      if (file[i] == "/") return file.substr(0, i);
    return "";
  endfunction

  function automatic int open();
    int fd;
    fd = $fopen(path(), "r");
    if (fd == 0) $fatal(1, "lane_model: cannot open parameter file %s", path());
    return fd;
  endfunction

  // Number on the line that starts with key
  function automatic real value(input string key);
    int fd;
    string line, word;
    real number;
    fd = open();
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) > 0 && $sscanf(line, "%s %f", word, number) == 2 && word == key) begin
        $fclose(fd);
        return number;
      end
    end
    $fclose(fd);
    $fatal(1, "lane_model: parameter file %s has no %s", path(), key);
    return 0.0;
  endfunction

  // Word on the line that starts with key
  function automatic string text(input string key);
    int fd;
    string line, word, item;
    fd = open();
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) > 0 && $sscanf(line, "%s %s", word, item) == 2 && word == key) begin
        $fclose(fd);
        return item;
      end
    end
    $fclose(fd);
    $fatal(1, "lane_model: parameter file %s has no %s", path(), key);
    return "";
  endfunction

  // Real plusarg that overrides a bench setting
  function automatic real setting(input string name, input real default_value);
    real number;
    string pattern;
    pattern = {name, "=%f"};
    if ($value$plusargs(pattern, number)) return number;
    return default_value;
  endfunction

endpackage

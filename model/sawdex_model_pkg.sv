// Lane model parameters
package sawdex_model_pkg;

  localparam int MAX_SAMPLES = 4096;

  // name the parameter file given as +params=FILE
  function automatic string parameter_file();
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: give the parameter file as +params=FILE");
    return path;
  endfunction

  // open the parameter file at one named entry, a name, a count and its values a line
  task automatic open_entry(input string name, output int file, output int count);
    int status, character;
    string path, key, rest;
    real value;
    path = parameter_file();
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open the parameter file %s", path);
    forever begin
      // skip comment lines
      character = $fgetc(file);
      if (character == -1) break;
      if (character == "#") begin
        void'($fgets(rest, file));
        continue;
      end
      void'($ungetc(character, file));

      status = $fscanf(file, " %s %d", key, count);
      if (status == -1) break;
      if (status != 2 || count < 1 || count > MAX_SAMPLES)
        $fatal(1, "model: cannot read the entry after %s in %s", key, path);
      if (key == name) return;
      void'($fgets(rest, file));
    end
    $fclose(file);
    $fatal(1, "model: %s is missing from %s", name, path);
  endtask

  // read the value of a one-value entry
  task automatic read_scalar(input string name, output real value);
    int file, count;
    open_entry(name, file, count);
    if (count != 1 || $fscanf(file, " %f", value) != 1) $fatal(1, "model: %s is not one number", name);
    $fclose(file);
  endtask

endpackage

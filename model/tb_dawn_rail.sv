`timescale 1ns / 1fs

// Testbench of the dawn-rail model: parameter file and stimulus in, CSV out
module tb_dawn_rail;

  longint step = 0;
  real vin = 0.0;
  real vref = 0.0;
  real iload = 0.0;
  real vout, gate, vref_filt;

  dawn_rail dut (
    .step(step),
    .vin(vin),
    .vref(vref),
    .iload(iload),
    .vout(vout),
    .gate(gate),
    .vref_filt(vref_filt)
  );

  // plusargs
  string params_file, stimulus_file, out_file;
  real   sample = 10.0e-9;
  real   rsource = 10.0e3;
  real   dt;
  int    precharge = 0;

  // stimulus breakpoints
  real breakpoint_time[$], breakpoint_vin[$], breakpoint_vref[$], breakpoint_iload[$];

  // scalars of the parameter file
  localparam int NSCALARS = 26;


  function automatic string scalar_name(input int k);
    case (k)
      0: return "gm1";
      1: return "itail";
      2: return "c_core_gate";
      3: return "cc";
      4: return "rz";
      5: return "c_gs";
      6: return "c_gd";
      7: return "c_out";
      8: return "c2";
      9: return "div_ratio";
      10: return "r_div";
      11: return "vin_on";
      12: return "rf";
      13: return "cf";
      14: return "vos_vsg0";
      15: return "vos_dvsg";
      16: return "vos_nvsg";
      17: return "vos_vin0";
      18: return "vos_dvin";
      19: return "vos_nvin";
      20: return "pass_vsg0";
      21: return "pass_dvsg";
      22: return "pass_nvsg";
      23: return "pass_vsd0";
      24: return "pass_dvsd";
      default: return "pass_nvsd";
    endcase
  endfunction

  bit  scalar_seen[NSCALARS];

  // table entries, kept until the grid sizes are known
  int  entry_table[$], entry_i[$], entry_j[$], entry_line[$];
  real entry_value[$];

  // line splitting
  string field[$];

  function automatic bit is_space(input byte c);
    return c == " " || c == "\t";
  endfunction

  // Params lines must have exactly single spaces, while stimulus lines may use any run of blanks.
  function automatic void split(input string line, input bit strict);
    int start, k;
    field.delete();
    start = 0;
    for (k = 0; k <= line.len(); k++) begin
      if (k == line.len() || (strict ? line[k] == " " : is_space(line[k]))) begin
        if (k > start) field.push_back(line.substr(start, k - 1));
        else if (strict) field.push_back("");
        start = k + 1;
      end
    end
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_index(input string s);
    if (s.len() == 0) return 1'b0;
    for (int k = 0; k < s.len(); k++) if (!is_digit(s[k])) return 1'b0;
    return 1'b1;
  endfunction

  // [+-] digits [. digits] [e [+-] digits], with digits on at least one side of the point
  function automatic bit is_real(input string s);
    int k, mantissa, exponent;
    k = 0;
    mantissa = 0;
    if (k < s.len() && (s[k] == "+" || s[k] == "-")) k++;
    while (k < s.len() && is_digit(s[k])) begin
      k++;
      mantissa++;
    end
    if (k < s.len() && s[k] == ".") begin
      k++;
      while (k < s.len() && is_digit(s[k])) begin
        k++;
        mantissa++;
      end
    end
    if (mantissa == 0) return 1'b0;
    if (k < s.len() && (s[k] == "e" || s[k] == "E")) begin
      k++;
      exponent = 0;
      if (k < s.len() && (s[k] == "+" || s[k] == "-")) k++;
      while (k < s.len() && is_digit(s[k])) begin
        k++;
        exponent++;
      end
      if (exponent == 0) return 1'b0;
    end
    return k == s.len();
  endfunction

  function automatic string strip_end(input string line);
    int last;
    last = line.len() - 1;
    while (last >= 0 && (line[last] == "\n" || line[last] == "\r")) last--;
    if (last < 0) return "";
    return line.substr(0, last);
  endfunction

  function automatic bit is_comment(input string line);
    int k;
    for (k = 0; k < line.len() && is_space(line[k]); k++);
    return k == line.len() || line[k] == "#";
  endfunction

  function automatic int scalar_index(input string name);
    for (int k = 0; k < NSCALARS; k++) if (scalar_name(k) == name) return k;
    return -1;
  endfunction

  function automatic real positive(input string name, input real value);
    if (!(value > 0.0)) $fatal(1, "%s: %s must be positive, is %g", params_file, name, value);
    return value;
  endfunction

  function automatic real not_negative(input string name, input real value);
    if (!(value >= 0.0)) $fatal(1, "%s: %s must not be negative, is %g", params_file, name, value);
    return value;
  endfunction

  function automatic int count(input string name, input real value);
    if (value < 2.0 || value > 100000.0 || value != $floor(value))
      $fatal(1, "%s: %s is %g, not a whole count of at least 2", params_file, name, value);
    return $rtoi(value);
  endfunction

  task automatic put_scalar(input string name, input real value);
    if (name == "gm1") dut.gm1 = positive(name, value);
    else if (name == "itail") dut.itail = positive(name, value);
    else if (name == "c_core_gate") dut.c_core_gate = not_negative(name, value);
    else if (name == "cc") dut.cc = positive(name, value);
    else if (name == "rz") dut.rz = not_negative(name, value);
    else if (name == "c_gs") dut.c_gs = not_negative(name, value);
    else if (name == "c_gd") dut.c_gd = not_negative(name, value);
    else if (name == "c_out") dut.c_out = not_negative(name, value);
    else if (name == "c2") dut.c2 = positive(name, value);
    else if (name == "div_ratio") dut.div_ratio = positive(name, value);
    else if (name == "r_div") dut.r_div = positive(name, value);
    else if (name == "vin_on") dut.vin_on = value;
    else if (name == "rf") dut.rf = positive(name, value);
    else if (name == "cf") dut.cf = positive(name, value);
    else if (name == "vos_vsg0") dut.vos_vsg0 = value;
    else if (name == "vos_dvsg") dut.vos_dvsg = positive(name, value);
    else if (name == "vos_nvsg") dut.vos_nvsg = count(name, value);
    else if (name == "vos_vin0") dut.vos_vin0 = value;
    else if (name == "vos_dvin") dut.vos_dvin = positive(name, value);
    else if (name == "vos_nvin") dut.vos_nvin = count(name, value);
    else if (name == "pass_vsg0") dut.pass_vsg0 = value;
    else if (name == "pass_dvsg") dut.pass_dvsg = positive(name, value);
    else if (name == "pass_nvsg") dut.pass_nvsg = count(name, value);
    else if (name == "pass_vsd0") dut.pass_vsd0 = value;
    else if (name == "pass_dvsd") dut.pass_dvsd = positive(name, value);
    else if (name == "pass_nvsd") dut.pass_nvsd = count(name, value);
    else $fatal(1, "%s: no place in the model for %s", params_file, name);
  endtask

  // one line of the parameter file; table entries wait until the grid sizes are known
  task automatic param_line(input int number, input string line);
    string name;
    real value;
    int code, k;

    split(line, 1'b1);
    if (field.size() != 4 || !is_index(field[1]) || !is_index(field[2]) || !is_real(field[3]))
      $fatal(1, "%s line %0d: expected 'name i j value', got '%s'", params_file, number, line);
    name = field[0];
    value = field[3].atoreal();
    if (name == "vos") code = 0;
    else if (name == "vg_floor") code = 1;
    else if (name == "vg_ceiling") code = 2;
    else if (name == "pass_id") code = 3;
    else code = -1;

    if (code >= 0) begin
      entry_table.push_back(code);
      entry_i.push_back(field[1].atoi());
      entry_j.push_back(field[2].atoi());
      entry_value.push_back(value);
      entry_line.push_back(number);
    end else begin
      k = scalar_index(name);
      if (k < 0) $fatal(1, "%s line %0d: unknown parameter %s", params_file, number, name);
      if (field[1].atoi() != 0 || field[2].atoi() != 0)
        $fatal(1, "%s line %0d: scalar %s must have indices 0 0", params_file, number, name);
      if (scalar_seen[k]) $fatal(1, "%s line %0d: %s given twice", params_file, number, name);
      scalar_seen[k] = 1'b1;
      put_scalar(name, value);
    end
  endtask

  // parameter file
  task automatic read_params();
    int fd, number, code, k;
    string line;
    int rows[4], columns[4], offset[4];
    bit seen[];

    fd = $fopen(params_file, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file %s", params_file);
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      line = strip_end(line);
      if (!is_comment(line)) param_line(number, line);
    end
    $fclose(fd);

    for (k = 0; k < NSCALARS; k++)
      if (!scalar_seen[k]) $fatal(1, "%s: parameter %s missing", params_file, scalar_name(k));

    // tables, each entry exactly once
    rows[0] = dut.vos_nvsg;
    columns[0] = dut.vos_nvin;
    rows[1] = dut.vos_nvin;
    columns[1] = 1;
    rows[2] = dut.vos_nvin;
    columns[2] = 1;
    rows[3] = dut.pass_nvsg;
    columns[3] = dut.pass_nvsd;
    dut.vos_table = new[rows[0] * columns[0]];
    dut.vg_floor_table = new[rows[1]];
    dut.vg_ceiling_table = new[rows[2]];
    dut.pass_id_table = new[rows[3] * columns[3]];
    offset[0] = 0;
    for (code = 1; code < 4; code++) offset[code] = offset[code - 1] + rows[code - 1] * columns[code - 1];
    seen = new[offset[3] + rows[3] * columns[3]];
    foreach (entry_table[n]) begin
      code = entry_table[n];
      if (entry_i[n] >= rows[code] || entry_j[n] >= columns[code])
        $fatal(1, "%s line %0d: index %0d %0d outside the table's grid", params_file, entry_line[n],
               entry_i[n], entry_j[n]);
      k = entry_i[n] * columns[code] + entry_j[n];
      if (seen[offset[code] + k])
        $fatal(1, "%s line %0d: table entry given twice", params_file, entry_line[n]);
      seen[offset[code] + k] = 1'b1;
      case (code)
        0: dut.vos_table[k] = entry_value[n];
        1: dut.vg_floor_table[k] = entry_value[n];
        2: dut.vg_ceiling_table[k] = entry_value[n];
        default: dut.pass_id_table[k] = entry_value[n];
      endcase
    end
    foreach (seen[n])
      if (!seen[n]) $fatal(1, "%s: table entries missing (first at flat index %0d)", params_file, n);
  endtask

  task automatic stimulus_line(input int number, input string line);
    int last;
    split(line, 1'b0);
    if (field.size() != 4 || !is_real(field[0]) || !is_real(field[1]) || !is_real(field[2])
        || !is_real(field[3]))
      $fatal(1, "%s line %0d: expected 'time vin vref iload', got '%s'", stimulus_file, number, line);
    breakpoint_time.push_back(field[0].atoreal());
    breakpoint_vin.push_back(field[1].atoreal());
    breakpoint_vref.push_back(field[2].atoreal());
    breakpoint_iload.push_back(field[3].atoreal());
    last = breakpoint_time.size() - 1;
    if (last == 0 && breakpoint_time[0] != 0.0)
      $fatal(1, "%s line %0d: the first breakpoint must be at time 0", stimulus_file, number);
    if (last > 0 && !(breakpoint_time[last] > breakpoint_time[last - 1]))
      $fatal(1, "%s line %0d: time does not increase", stimulus_file, number);
  endtask

  // stimulus file
  task automatic read_stimulus();
    int fd, number;
    string line;

    fd = $fopen(stimulus_file, "r");
    if (fd == 0) $fatal(1, "cannot open stimulus file %s", stimulus_file);
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      line = strip_end(line);
      if (!is_comment(line)) stimulus_line(number, line);
    end
    $fclose(fd);
    if (breakpoint_time.size() < 2) $fatal(1, "%s: at least two breakpoints needed", stimulus_file);
  endtask

  // present segment of the piecewise-linear stimulus
  int  segment, last;
  real segment_start, segment_end;
  real vin_start, vref_start, iload_start, vin_slope, vref_slope, iload_slope;

  task enter_segment(input int k);
    real span;
    segment = k;
    segment_start = breakpoint_time[k];
    segment_end = breakpoint_time[k + 1];
    span = segment_end - segment_start;
    vin_start = breakpoint_vin[k];
    vref_start = breakpoint_vref[k];
    iload_start = breakpoint_iload[k];
    vin_slope = (breakpoint_vin[k + 1] - vin_start) / span;
    vref_slope = (breakpoint_vref[k + 1] - vref_start) / span;
    iload_slope = (breakpoint_iload[k + 1] - iload_start) / span;
  endtask

  int  out_fd;
  longint steps;

  task write_line(input real t);
    $fwrite(out_fd, "%.9e,%.9e,%.9e,%.9e,%.9e,%.9e,%.9e\n", t, vin, vref, iload, vout, gate, vref_filt);
  endtask

  initial begin
    real t, tolerance, delay, sample_due;
    longint next_sample;
    bit due, finished;

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "+params=FILE missing");
    if (!$value$plusargs("stimulus=%s", stimulus_file)) $fatal(1, "+stimulus=FILE missing");
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "+out=FILE missing");
    void'($value$plusargs("sample=%g", sample));
    void'($value$plusargs("rsource=%g", rsource));
    void'($value$plusargs("precharge=%d", precharge));
    dt = dut.DT;
    void'($value$plusargs("dt=%g", dt));
    if (!(sample > 0.0)) $fatal(1, "+sample must be positive");
    if (!(dt > 0.0)) $fatal(1, "+dt must be positive");
    if (!(rsource >= 0.0)) $fatal(1, "+rsource must not be negative");

    read_params();
    read_stimulus();
    dut.dt = dt;
    dut.rsource = rsource;

    out_fd = $fopen(out_file, "w");
    if (out_fd == 0) $fatal(1, "cannot write %s", out_file);
    $fwrite(out_fd, "time,vin,vref,iload,vout,gate,vref_filt\n");

    last = breakpoint_time.size() - 1;
    enter_segment(0);
    vin = vin_start;
    vref = vref_start;
    iload = iload_start;
    dut.start(precharge != 0);
    #0;
    write_line(0.0);

    // Steps stay on the fixed grid n*dt. A line is written at the first step at or after each
    // sample time and each breakpoint, and at the last step.
    tolerance = 1.0e-6 * dt;
    delay = dt * 1.0e9;
    next_sample = 1;
    sample_due = sample;
    steps = 0;
    finished = 1'b0;
    while (!finished) begin
      steps++;
      t = steps * dt;
      due = 1'b0;
      while (!finished && t >= segment_end - tolerance) begin
        due = 1'b1;
        if (segment + 1 < last) enter_segment(segment + 1);
        else finished = 1'b1;
      end
      if (finished) begin
        vin = breakpoint_vin[last];
        vref = breakpoint_vref[last];
        iload = breakpoint_iload[last];
      end else begin
        vin = vin_start + vin_slope * (t - segment_start);
        vref = vref_start + vref_slope * (t - segment_start);
        iload = iload_start + iload_slope * (t - segment_start);
      end
      step = steps;
      #(delay);

      if (t >= sample_due - tolerance) begin
        due = 1'b1;
        while (sample_due <= t + tolerance) begin
          next_sample++;
          sample_due = next_sample * sample;
        end
      end
      if (due) write_line(t);
    end

    $fclose(out_fd);
    $display("model done steps=%0d", steps);
    $finish;
  end

endmodule

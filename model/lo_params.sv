// Model parameters read at run time from the file that the model bench writes at a corner.
package lo_params;

  localparam int BANDS      = 16;
  localparam int CODES      = 32;
  localparam int GRID_MAX   = 32;

  /* verilator lint_off UNUSEDSIGNAL */
  string corner;         // read for completeness, no model uses it
  /* verilator lint_on UNUSEDSIGNAL */
  real   vdd, f_ref;
  real   vlo, vmid, vhi;
  real   vwin_low, vwin_high;
  int    vco_points;
  real   vco_v [GRID_MAX];
  real   vco_f [BANDS][GRID_MAX];
  real   icp_up [CODES];
  real   icp_dn [CODES];
  real   cp_low, cp_high;
  real   r1, c1, c2;
  real   cvar, rvar;
  real   force_r;
  real   pfd_reset;
  real   div_delay;
  real   amplitude;            // V, differential peak at tail code 15
  real   tail_step;            // share of the code-15 tail current that one code removes
  real   detector_threshold;   // V, differential peak at which amp_ok rises
  real   amplitude_band [BANDS];   // swing of a band against band 8's, 1 unless given

  string source;
  int    line_number;
  bit    loaded = 1'b0;  // models start once this is set

  // ERRORS
  // A bad parameter file ends the run at once, because every figure after it would be wrong.
  function automatic void fail(string message);
    $display("lo_params: %s line %0d: %s", source, line_number, message);
    $fatal(1, "parameter file rejected");
  endfunction

  // TOKENS
  function automatic int split(string line, ref string tokens[$]);
    string token = "";
    tokens.delete();
    for (int i = 0; i < line.len(); i++) begin
      byte c = line[i];
      if (c == "#")
        break;
      if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (token.len() > 0)
          tokens.push_back(token);
        token = "";
      end else begin
        token = {token, string'(c)};
      end
    end
    if (token.len() > 0)
      tokens.push_back(token);
    return tokens.size();
  endfunction

  function automatic real number(string token);
    real   value;
    string rest;
    // The marker after the token shows that the number took the whole token.
    if ($sscanf({token, " |"}, "%g%s", value, rest) != 2 || rest != "|")
      fail($sformatf("'%s' is not a number", token));
    return value;
  endfunction

  function automatic int whole(string token);
    real value = number(token);
    if (value != real'(int'(value)))
      fail($sformatf("'%s' is not a whole number", token));
    return int'(value);
  endfunction

  function automatic real single(ref string tokens[$]);
    if (tokens.size() != 2)
      fail($sformatf("%s takes one value, found %0d", tokens[0], tokens.size() - 1));
    return number(tokens[1]);
  endfunction

  // READER
  function automatic void load(string path);
    int    fd;
    string line;
    string tokens[$];
    string key;
    bit    seen_band [BANDS];
    bit    seen_up [CODES];
    bit    seen_dn [CODES];
    bit    seen_scale [BANDS];
    int    seen [string];
    string required[$] = '{"corner", "vdd", "f_ref", "vlo", "vmid", "vhi", "vwin_low", "vwin_high",
                           "vco_v", "cvar", "rvar", "cp_low", "cp_high", "r1", "c1", "c2",
                           "force_r", "pfd_reset", "div_delay", "amplitude", "tail_step",
                           "detector_threshold"};

    source      = path;
    line_number = 0;
    vco_points  = 0;
    for (int band = 0; band < BANDS; band++)
      amplitude_band[band] = 1.0;
    fd = $fopen(path, "r");
    if (fd == 0)
      fail("cannot open the file");

    while ($fgets(line, fd) > 0) begin
      line_number++;
      if (split(line, tokens) == 0)
        continue;
      key = tokens[0];
      if (key != "vco_f" && key != "icp_up" && key != "icp_dn" && key != "amplitude_band" && seen.exists(key))
        fail($sformatf("%s given twice", key));
      seen[key] = 1;
      case (key)
        "corner": begin
          if (tokens.size() != 2)
            fail("corner takes one name");
          corner = tokens[1];
        end
        "vdd":       vdd       = single(tokens);
        "f_ref":     f_ref     = single(tokens);
        "vlo":       vlo       = single(tokens);
        "vmid":      vmid      = single(tokens);
        "vhi":       vhi       = single(tokens);
        "vwin_low":  vwin_low  = single(tokens);
        "vwin_high": vwin_high = single(tokens);
        "cvar":      cvar      = single(tokens);
        "rvar":      rvar      = single(tokens);
        "cp_low":    cp_low    = single(tokens);
        "cp_high":   cp_high   = single(tokens);
        "r1":        r1        = single(tokens);
        "c1":        c1        = single(tokens);
        "c2":        c2        = single(tokens);
        "force_r":   force_r   = single(tokens);
        "pfd_reset": pfd_reset = single(tokens);
        "div_delay": div_delay = single(tokens);
        "amplitude": amplitude = single(tokens);
        "tail_step": tail_step = single(tokens);
        "detector_threshold": detector_threshold = single(tokens);
        "vco_v": begin
          if (tokens.size() < 2)
            fail("vco_v needs a count");
          vco_points = whole(tokens[1]);
          if (vco_points < 2 || vco_points > GRID_MAX || tokens.size() != vco_points + 2)
            fail("vco_v count and grid disagree");
          for (int i = 0; i < vco_points; i++) begin
            vco_v[i] = number(tokens[i + 2]);
            if (i > 0 && vco_v[i] <= vco_v[i - 1])
              fail("vco_v grid not ascending");
          end
        end
        "vco_f": begin
          int band;
          if (vco_points == 0)
            fail("vco_f before vco_v");
          if (tokens.size() != vco_points + 2)
            fail($sformatf("vco_f needs a band and %0d frequencies", vco_points));
          band = whole(tokens[1]);
          if (band < 0 || band >= BANDS || seen_band[band])
            fail($sformatf("vco_f band %0d out of range or repeated", band));
          seen_band[band] = 1;
          for (int i = 0; i < vco_points; i++) begin
            vco_f[band][i] = number(tokens[i + 2]);
            if (vco_f[band][i] <= 0.0)
              fail("vco_f frequency not positive");
          end
        end
        "amplitude_band": begin
          int band;
          if (tokens.size() != 3)
            fail("amplitude_band takes a band and a share");
          band = whole(tokens[1]);
          if (band < 0 || band >= BANDS || seen_scale[band])
            fail($sformatf("amplitude_band band %0d out of range or repeated", band));
          seen_scale[band]     = 1;
          amplitude_band[band] = number(tokens[2]);
          if (!(amplitude_band[band] > 0.0))
            fail("amplitude_band share not positive");
        end
        "icp_up", "icp_dn": begin
          int code;
          if (tokens.size() != 3)
            fail($sformatf("%s takes a code and a current", key));
          code = whole(tokens[1]);
          if (code < 1 || code >= CODES)
            fail($sformatf("%s code %0d out of range", key, code));
          if (key == "icp_up") begin
            if (seen_up[code]) fail("icp_up code repeated");
            seen_up[code] = 1;
            icp_up[code]  = number(tokens[2]);
          end else begin
            if (seen_dn[code]) fail("icp_dn code repeated");
            seen_dn[code] = 1;
            icp_dn[code]  = number(tokens[2]);
          end
        end
        default: fail($sformatf("unknown entry '%s'", key));
      endcase
    end
    $fclose(fd);

    // COMPLETENESS
    line_number = 0;
    foreach (required[i])
      if (!seen.exists(required[i]))
        fail($sformatf("no %s entry", required[i]));
    for (int band = 0; band < BANDS; band++)
      if (!seen_band[band])
        fail($sformatf("no vco_f entry for band %0d", band));
    for (int code = 1; code < CODES; code++)
      if (!seen_up[code] || !seen_dn[code])
        fail($sformatf("no pump current for code %0d", code));

    // RANGES
    if (!(vdd > 0.0 && f_ref > 0.0 && r1 > 0.0 && c1 > 0.0 && c2 > 0.0 && cvar > 0.0 && rvar > 0.0
          && force_r > 0.0 && pfd_reset > 0.0 && div_delay > 0.0))
      fail("a value that must be positive is not");
    if (!(vlo < vmid && vmid < vhi && vwin_low < vwin_high && cp_low < cp_high))
      fail("voltages out of order");
    // code 0 must still carry current
    if (!(amplitude > 0.0 && detector_threshold > 0.0 && tail_step > 0.0 && 15.0 * tail_step < 1.0))
      fail("amplitude, tail_step or detector_threshold out of range");
    icp_up[0] = 0.0;
    icp_dn[0] = 0.0;
    loaded    = 1'b1;
  endfunction

  // OSCILLATOR TABLE
  // Linear in vctrl between grid points, flat beyond the grid.
  function automatic real vco_frequency(logic [3:0] band, real v);
    if (v <= vco_v[0])
      return vco_f[band][0];
    for (int i = 1; i < vco_points; i++)
      if (v <= vco_v[i])
        return vco_f[band][i - 1]
               + (vco_f[band][i] - vco_f[band][i - 1]) * (v - vco_v[i - 1]) / (vco_v[i] - vco_v[i - 1]);
    return vco_f[band][vco_points - 1];
  endfunction

  // TAIL CURRENT
  // The swing is taken as proportional to the tail current, which falls by tail_step of its
  // code-15 value a code.
  function automatic real tail_amplitude(logic [3:0] code);
    return amplitude * (1.0 - tail_step * real'(4'd15 - code));
  endfunction

  function automatic real band_amplitude(logic [3:0] band, logic [3:0] code);
    return tail_amplitude(code) * amplitude_band[band];
  endfunction

  // Band whose frequency at vmid is nearest to f
  function automatic int nearest_band(real f);
    int  best = 0;
    real best_error = 1.0e30;
    for (int band = 0; band < BANDS; band++) begin
      real error = vco_frequency(4'(band), vmid) - f;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best       = band;
        best_error = error;
      end
    end
    return best;
  endfunction

endpackage

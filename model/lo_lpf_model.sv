// Real-number model of the loop filter with its force, hold and precharge gates.
`timescale 1ns/1fs
module lo_lpf_model (
  input  real  current,      // A, from the pump
  input  real  load_r,       // varactor load on vctrl
  input  real  load_c,
  input  logic force_lo,
  input  logic force_mid,
  input  logic force_hi,
  input  logic c1_hold,      // opens R1 from C1
  input  logic c1_pre,       // C1 to vmid
  input  logic sample,       // solution wanted at each rising edge
  input  logic preset,       // every capacitor to preset_v
  input  real  preset_v,
  output real  vctrl,
  output real  vctrl_slope,  // V/s
  output real  vctrl_time,   // s
  output real  v_c1
);

  // State: v on C2 (vctrl), v1 on C1, vv on the varactor, and 1 to carry the sources.
  localparam int N = 4;

  // $realtime goes through a variable, because Verilator 5.046 truncates it to whole time units
  // inside an expression.
  function automatic real now_ns();
    real t;
    t = $realtime;
    return t;
  endfunction

  real x [N];
  real m [N][N];
  real e [N][N];
  real t_state;  // s

  // NODE EQUATIONS
  //   C2 dv/dt   = i + gf (vtap - v) - g1 (v - v1) - gv (v - vv)
  //   C1 dv1/dt  = g1 (v - v1) + gp (vmid - v1)
  //   Cv dvv/dt  = gv (v - vv)
  // with g1 = 1/R1 unless C1 is held, gp = 1/force_r while C1 is precharged, gv = 1/Rvar, and one
  // force_r to its tap for each force gate that is on. gf vtap sums over the gates. The parameter
  // file gives one gate resistance, so the precharge gate is taken as force_r as well.
  task automatic build_matrix();
    real g1, gp, gv, gf, gf_v;
    g1   = c1_hold ? 0.0 : 1.0 / lo_params::r1;
    gp   = c1_pre ? 1.0 / lo_params::force_r : 0.0;
    gv   = 1.0 / load_r;
    gf   = 0.0;
    gf_v = 0.0;
    if (force_lo)  begin gf += 1.0 / lo_params::force_r; gf_v += lo_params::vlo  / lo_params::force_r; end
    if (force_mid) begin gf += 1.0 / lo_params::force_r; gf_v += lo_params::vmid / lo_params::force_r; end
    if (force_hi)  begin gf += 1.0 / lo_params::force_r; gf_v += lo_params::vhi  / lo_params::force_r; end

    foreach (m[i, j]) m[i][j] = 0.0;
    m[0][0] = -(gf + g1 + gv) / lo_params::c2;
    m[0][1] = g1 / lo_params::c2;
    m[0][2] = gv / lo_params::c2;
    m[0][3] = (current + gf_v) / lo_params::c2;
    m[1][0] = g1 / lo_params::c1;
    m[1][1] = -(g1 + gp) / lo_params::c1;
    m[1][3] = gp * lo_params::vmid / lo_params::c1;
    m[2][0] = gv / load_c;
    m[2][2] = -gv / load_c;
  endtask

  // EXACT STEP
  // x(t + h) = exp(M h) x(t), with the matrix exponential by scaling and squaring of a Taylor series.
  task automatic exponential(real h);
    real a [N][N];
    real term [N][N];
    real product [N][N];
    real norm;
    int  squarings;

    norm = 0.0;
    for (int i = 0; i < N; i++) begin
      real row = 0.0;
      for (int j = 0; j < N; j++) row += (m[i][j] < 0.0 ? -m[i][j] : m[i][j]) * h;
      if (row > norm) norm = row;
    end
    squarings = 0;
    while (norm > 0.25) begin
      norm /= 2.0;
      squarings++;
    end
    foreach (a[i, j]) a[i][j] = m[i][j] * h / real'(2 ** squarings);

    foreach (e[i, j]) begin
      e[i][j]    = (i == j) ? 1.0 : 0.0;
      term[i][j] = e[i][j];
    end
    for (int k = 1; k <= 10; k++) begin
      foreach (product[i, j]) begin
        product[i][j] = 0.0;
        for (int l = 0; l < N; l++) product[i][j] += term[i][l] * a[l][j];
      end
      foreach (term[i, j]) begin
        term[i][j] = product[i][j] / real'(k);
        e[i][j]   += term[i][j];
      end
    end

    repeat (squarings) begin
      foreach (product[i, j]) begin
        product[i][j] = 0.0;
        for (int l = 0; l < N; l++) product[i][j] += e[i][l] * e[l][j];
      end
      e = product;
    end
  endtask

  // ADVANCE
  // Called before any input changes, with the matrix of the interval that ends now.
  task automatic advance();
    real t_now;
    real y [N];
    t_now = now_ns() * 1.0e-9;
    if (t_now > t_state) begin
      exponential(t_now - t_state);
      foreach (y[i]) begin
        y[i] = 0.0;
        for (int j = 0; j < N; j++) y[i] += e[i][j] * x[j];
      end
      x = y;
    end
    t_state = t_now;
  endtask

  task automatic publish();
    vctrl_slope = m[0][0] * x[0] + m[0][1] * x[1] + m[0][2] * x[2] + m[0][3];
    vctrl_time  = t_state;
    vctrl       = x[0];
    v_c1        = x[1];
  endtask

  initial begin
    x           = '{0.0, 0.0, 0.0, 1.0};
    t_state     = 0.0;
    vctrl       = 0.0;
    vctrl_slope = 0.0;
    vctrl_time  = 0.0;
    v_c1        = 0.0;
    foreach (m[i, j]) m[i][j] = 0.0;
  end

  // EVENTS
  // The matrix in m still holds the inputs of the interval just ended when an input changes, so
  // the state is advanced with it first and the matrix is rebuilt after.
  always @(posedge sample or posedge preset or current or load_r or load_c or force_lo or force_mid
           or force_hi or c1_hold or c1_pre) begin
    if (lo_params::loaded) begin
      advance();
      if (preset)
        x = '{preset_v, preset_v, preset_v, 1.0};
      build_matrix();
      publish();
      if (vctrl != vctrl)
        $fatal(1, "lo_lpf_model: vctrl is not a number at %0.3f ns", now_ns());
    end
  end

endmodule

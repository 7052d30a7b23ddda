`timescale 1ns / 1fs

// Real-number model of dawn-rail. It advances in fixed steps of dt seconds up to the count on its
// step input, taking the inputs at the end of each step. The first stage is a tanh-limited
// transconductor into the pass gate, and the pass device and the first stage's offset are tables
// from the block runs. We solve the gate and output nodes as a small linear system every step
// (linearly implicit Euler), which keeps the few-ns Rz branch stable at any dt.
module dawn_rail #(
  parameter real DT = 2.0e-9
) (
  input  longint step,
  input  real vin,
  input  real vref,
  input  real iload,
  output real vout = 0.0,
  output real gate = 0.0,
  output real vref_filt = 0.0
);

  // block parameters, written by the testbench from the parameter file
  real gm1, itail;
  real c_core_gate, cc, rz, c_gs, c_gd;
  real c_out, c2, div_ratio, r_div;
  real vin_on, rf, cf;
  real vos_vsg0, vos_dvsg, vos_vin0, vos_dvin;
  int  vos_nvsg, vos_nvin;
  real pass_vsg0, pass_dvsg, pass_vsd0, pass_dvsd;
  int  pass_nvsg, pass_nvsd;
  real vos_table[];       // [vsg * vos_nvin + vin]
  real vg_floor_table[];  // [vin]
  real vg_ceiling_table[];
  real pass_id_table[];   // [vsg * pass_nvsd + vsd]

  // bench and step
  real rsource = 10.0e3;
  real dt = DT;

  // states are vref_filt, gate, vout and Cc's voltage from its Rz end to VOUT
  real v_cc = 0.0;
  real vin_last = 0.0;
  bit  bias_on = 1'b0;

  // run state and step constants
  bit  started = 1'b0;
  longint steps_done;
  real rate, filter_decay, g_branch, c_gate_rate, c_gd_rate, c_load_rate, g_div;
  real vos_vsg_scale, vos_vin_scale, pass_vsg_scale, pass_vsd_scale;
  real vos_vsg_top, vos_vin_top, pass_vsg_top, pass_vsd_top;

  // VIN's position on the vos VIN grid and the gate limits there, redone only when VIN moves
  real vin_placed = 0.0;
  int  vin_lower;
  real vin_fraction, floor, ceiling;

  // called once at time 0, after the parameters and the first inputs are in place
  task start(input bit precharge);
    rate = 1.0 / dt;
    filter_decay = $exp(-dt / ((rsource + rf) * cf));
    g_branch = 1.0 / (rz + dt / cc);
    c_gate_rate = (c_core_gate + c_gs + c_gd) * rate;
    c_gd_rate = c_gd * rate;
    c_load_rate = (c2 + c_out + c_gd) * rate;
    g_div = 1.0 / r_div;
    vos_vsg_scale = 1.0 / vos_dvsg;
    vos_vin_scale = 1.0 / vos_dvin;
    pass_vsg_scale = 1.0 / pass_dvsg;
    pass_vsd_scale = 1.0 / pass_dvsd;
    vos_vsg_top = vos_nvsg - 1;
    vos_vin_top = vos_nvin - 1;
    pass_vsg_top = pass_nvsg - 1;
    pass_vsd_top = pass_nvsd - 1;
    place_vin();
    vin_last = vin;
    if (precharge) vref_filt = vref;
    steps_done = 0;
    started = 1'b1;
  endtask

  // gate limits, and VIN's cell on the vos grid
  // Every grid has at least two points. A coordinate u counts grid steps from the first point
  // and is clamped to the grid, and its cell is the one below it, or the last cell at the top end.
  task place_vin();
    real u;
    u = (vin - vos_vin0) * vos_vin_scale;
    if (u < 0.0) u = 0.0;
    else if (u > vos_vin_top) u = vos_vin_top;
    vin_lower = $rtoi(u);
    if (vin_lower > vos_nvin - 2) vin_lower = vos_nvin - 2;
    vin_fraction = u - vin_lower;
    floor = vg_floor_table[vin_lower]
            + vin_fraction * (vg_floor_table[vin_lower + 1] - vg_floor_table[vin_lower]);
    ceiling = vin - vg_ceiling_table[vin_lower]
              - vin_fraction * (vg_ceiling_table[vin_lower + 1] - vg_ceiling_table[vin_lower]);
    if (ceiling < 0.0) ceiling = 0.0;
    vin_placed = vin;
  endtask

  // Steps are counted rather than triggered on an edge, so an event at time 0 that a simulator
  // raises on its own cannot add a step.
  always @(step) begin
    while (started && steps_done < step) begin
      advance();
      steps_done++;
    end
  end

  task advance();
    real fb, vsg, vsd, u, fi, fj, f00, f10, f01, f11;
    real vos, dvos_dgate, drive, slope, i1, di1_dgate, di1_dout;
    real i_pass, dpass_dgate, dpass_dout, i_branch;
    real a_gg, a_go, r_g, a_og, a_oo, r_o, dg, dout;
    int  ci, cj, k;
    bit  on_grid, gate_held;

    if (vin != vin_placed) place_vin();

    // reference filter
    // The start switch holds C_f from VIN = 0 here, while the transistors' switch conducts only
    // from about 1 V. Nothing downstream is alive below that, so the difference never shows.
    bias_on = vin > vin_on;
    if (bias_on) vref_filt = vref + (vref_filt - vref) * filter_decay;
    else vref_filt = 0.0;

    // first stage
    // The offset's slope against the gate level is 1/(gm1*ro), so it stands for the first
    // stage's output resistance as well as its systematic offset.
    fb = div_ratio * vout;
    vsg = vin - gate;
    u = (vsg - vos_vsg0) * vos_vsg_scale;
    on_grid = u > 0.0 && u < vos_vsg_top;
    if (u < 0.0) u = 0.0;
    else if (u > vos_vsg_top) u = vos_vsg_top;
    ci = $rtoi(u);
    if (ci > vos_nvsg - 2) ci = vos_nvsg - 2;
    fi = u - ci;
    fj = vin_fraction;
    k = ci * vos_nvin + vin_lower;
    f00 = vos_table[k];
    f01 = vos_table[k + 1];
    f10 = vos_table[k + vos_nvin];
    f11 = vos_table[k + vos_nvin + 1];
    vos = (1.0 - fi) * ((1.0 - fj) * f00 + fj * f01) + fi * ((1.0 - fj) * f10 + fj * f11);
    if (on_grid) dvos_dgate = -((1.0 - fj) * (f10 - f00) + fj * (f11 - f01)) * vos_vsg_scale;
    else dvos_dgate = 0.0;

    if (bias_on) begin
      drive = $tanh(gm1 * (fb - vref_filt - vos) / itail);
      i1 = itail * drive;
      slope = gm1 * (1.0 - drive * drive);
      di1_dgate = -slope * dvos_dgate;
      di1_dout = slope * div_ratio;
    end else begin
      i1 = 0.0;
      di1_dgate = 0.0;
      di1_dout = 0.0;
    end

    // gate node: c_core_gate to ground, c_gs to VIN, c_gd and the Rz-Cc branch to VOUT
    // Rows here and at the output node are the KCL of the step's changes dg and dout, with the
    // nonlinear currents linearized at the present state. The Rz-Cc branch over one step is the
    // conductance g_branch = 1/(rz + dt/cc) in series with Cc's present voltage.
    i_branch = g_branch * (gate - vout - v_cc);
    a_gg = c_gate_rate + g_branch - di1_dgate;
    a_go = -c_gd_rate - g_branch - di1_dout;
    r_g = i1 - i_branch + c_gs * (vin - vin_last) * rate;

    // pass device, no reverse current
    vsd = vin - vout;
    if (vsd > 0.0) begin
      u = (vsg - pass_vsg0) * pass_vsg_scale;
      on_grid = u > 0.0 && u < pass_vsg_top;
      if (u < 0.0) u = 0.0;
      else if (u > pass_vsg_top) u = pass_vsg_top;
      ci = $rtoi(u);
      if (ci > pass_nvsg - 2) ci = pass_nvsg - 2;
      fi = u - ci;
      dpass_dgate = on_grid ? -pass_vsg_scale : 0.0;
      u = (vsd - pass_vsd0) * pass_vsd_scale;
      on_grid = u > 0.0 && u < pass_vsd_top;
      if (u < 0.0) u = 0.0;
      else if (u > pass_vsd_top) u = pass_vsd_top;
      cj = $rtoi(u);
      if (cj > pass_nvsd - 2) cj = pass_nvsd - 2;
      fj = u - cj;
      dpass_dout = on_grid ? -pass_vsd_scale : 0.0;
      k = ci * pass_nvsd + cj;
      f00 = pass_id_table[k];
      f01 = pass_id_table[k + 1];
      f10 = pass_id_table[k + pass_nvsd];
      f11 = pass_id_table[k + pass_nvsd + 1];
      i_pass = (1.0 - fi) * ((1.0 - fj) * f00 + fj * f01) + fi * ((1.0 - fj) * f10 + fj * f11);
      dpass_dgate = dpass_dgate * ((1.0 - fj) * (f10 - f00) + fj * (f11 - f01));
      dpass_dout = dpass_dout * ((1.0 - fi) * (f01 - f00) + fi * (f11 - f10));
    end else begin
      i_pass = 0.0;
      dpass_dgate = 0.0;
      dpass_dout = 0.0;
    end

    // output node: c2 and c_out to ground, the divider's bleed and the load
    a_og = -c_gd_rate - g_branch - dpass_dgate;
    a_oo = c_load_rate + g_branch + g_div - dpass_dout;
    r_o = i_pass + i_branch - vout * g_div - iload;

    // step, with the gate held inside its limits (at its ceiling while the bias is off)
    gate_held = 1'b1;
    if (!bias_on) dg = ceiling - gate;
    else begin
      dg = (r_g * a_oo - a_go * r_o) / (a_gg * a_oo - a_go * a_og);
      if (gate + dg > ceiling) dg = ceiling - gate;
      else if (gate + dg < floor) dg = floor - gate;
      else gate_held = 1'b0;
    end
    dout = (r_o - a_og * dg) / a_oo;

    // VOUT never below ground
    if (vout + dout < 0.0) begin
      dout = -vout;
      if (!gate_held) begin
        dg = (r_g - a_go * dout) / a_gg;
        if (gate + dg > ceiling) dg = ceiling - gate;
        if (gate + dg < floor) dg = floor - gate;
      end
    end

    v_cc = v_cc + dt / cc * g_branch * (gate + dg - vout - dout - v_cc);
    gate = gate + dg;
    vout = vout + dout;
    vin_last = vin;
  endtask

endmodule

// Real-number model of the essgmf filter, its bias wake-up and its power-down.
`timescale 1ns / 1ps

module essgmf_model #(
  parameter real STEP_NS = 1.0  // fixed integration step
) (
  input  real  vdd,
  input  real  iref,
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn,
  output real  vcm,
  input  logic en,
  input  logic qfg_rst,
  input  logic trim2,
  input  logic trim1,
  input  logic trim0,
  output logic bias_ok,
  output real  i_vdd
);

  // PARAMETERS
  // Defaults are the tt figures of the block benches. A file of `name value` lines
  // (+params=FILE, or essgmf_model.params when no plusarg is given) replaces them at time 0.
  real gm         = 15.62e-6; // S, per cell, current into each output per differential volt
  real go         = 0.1274e-6; // S, per cell, differential output current per differential volt
  real a3         = 0.63;     // 1/V^2, third-order term of one cell
  real gm_trim    = 0.0164;   // relative change of gm per trim code
  real trim_meas  = 4.0;      // trim code at which gm was measured
  real c_a1       = 4.64e-12; // F, differential node capacitance of each integrator
  real c_a2       = 1.45e-12;
  real c_b1       = 1.93e-12;
  real c_b2       = 3.29e-12;
  real v_cm       = 0.66;     // V, vcm pin when biased
  real v_out      = 0.668;    // V, output common mode when biased
  real tau_bias   = 0.127e-6; // s, first-order bias start-up
  real ok_frac    = 0.8;      // bias fraction at which bias_ok rises
  real tau_cm     = 0.113e-6; // s, common-mode loops
  real step_rel   = -13e-6;   // V, output common-mode step at release
  real drift      = 12.6;     // V/s, QFG node drift while released
  real vdd_min    = 0.958;    // V, bias_ok falls below it
  real iref_nom   = 10e-6;    // A
  real i_on       = 177.6e-6; // A, supply current when biased, iref included
  real i_pd       = 0.017e-6; // A, power-down current
  real v_out_pd   = 0.017;    // V, outputs in power-down
  real v_cm_pd    = 0.0;      // V, vcm pin in power-down

  // STATE
  real bias;       // bias current as a fraction of its final value
  logic bias_up;   // bias at or above ok_frac
  real v_a1, v_a2; // differential node voltages, biquad A
  real v_b1, v_b2; // differential node voltages, biquad B
  real cm;         // output common mode
  real qfg_error;  // QFG node against vqb, zero while tied
  real gm_eff;

  // PARAMETER FILE
  string file_name;
  string name;
  real value;
  integer fd, count;

  task automatic set_parameter(input string key, input real x);
    if (key == "gm") gm = x;
    else if (key == "go") go = x;
    else if (key == "a3") a3 = x;
    else if (key == "gm_trim") gm_trim = x;
    else if (key == "trim_meas") trim_meas = x;
    else if (key == "c_a1") c_a1 = x;
    else if (key == "c_a2") c_a2 = x;
    else if (key == "c_b1") c_b1 = x;
    else if (key == "c_b2") c_b2 = x;
    else if (key == "v_cm") v_cm = x;
    else if (key == "v_out") v_out = x;
    else if (key == "tau_bias") tau_bias = x;
    else if (key == "ok_frac") ok_frac = x;
    else if (key == "tau_cm") tau_cm = x;
    else if (key == "step_rel") step_rel = x;
    else if (key == "drift") drift = x;
    else if (key == "vdd_min") vdd_min = x;
    else if (key == "iref_nom") iref_nom = x;
    else if (key == "i_on") i_on = x;
    else if (key == "i_pd") i_pd = x;
    else if (key == "v_out_pd") v_out_pd = x;
    else if (key == "v_cm_pd") v_cm_pd = x;
    else begin
      $display("essgmf_model: unknown parameter %s", key);
      $fatal(1);
    end
  endtask

  initial begin
    // a named file must exist, and only the default name may be absent
    if ($value$plusargs("params=%s", file_name)) begin
      fd = $fopen(file_name, "r");
      if (fd == 0) begin
        $display("essgmf_model: cannot read %s", file_name);
        $fatal(1);
      end
    end else begin
      file_name = "essgmf_model.params";
      fd = $fopen(file_name, "r");
      if (fd == 0) $display("essgmf_model: no %s, tt defaults used", file_name);
    end
    if (fd != 0) begin
      while (!$feof(fd)) begin
        count = $fscanf(fd, "%s %f\n", name, value);
        if (count == 2) set_parameter(name, value);
        else if (count > 0) begin
          $display("essgmf_model: unreadable line in %s", file_name);
          $fatal(1);
        end
      end
      $fclose(fd);
    end
  end

  // CELL TRANSFER
  // current of one gm_cell into its output, per unit of differential input
  function automatic real cell_current(input real v);
    cell_current = gm_eff * (v - a3 * v * v * v);
  endfunction

  // NODE EQUATIONS
  // C dv/dt = sum of cell currents - 2 Go v on each differential node, since every node
  // carries the output conductance of its two cells
  function automatic real d_a1(input real vin, input real a1, input real a2);
    d_a1 = (cell_current(vin) - cell_current(a2) - 2.0 * go * a1) / c_a1;
  endfunction

  function automatic real d_a2(input real a1, input real a2);
    d_a2 = (cell_current(a1) - cell_current(a2) - 2.0 * go * a2) / c_a2;
  endfunction

  function automatic real d_b1(input real a2, input real b1, input real b2);
    d_b1 = (cell_current(a2) - cell_current(b2) - 2.0 * go * b1) / c_b1;
  endfunction

  function automatic real d_b2(input real b1, input real b2);
    d_b2 = (cell_current(b1) - cell_current(b2) - 2.0 * go * b2) / c_b2;
  endfunction

  // CONDITIONS
  logic supply_ok, ref_ok, powered;
  real trim_code;

  assign supply_ok = (vdd >= vdd_min);
  assign ref_ok    = (iref >= 0.5 * iref_nom);
  assign powered   = (en === 1'b1);
  assign trim_code = 4.0 * (trim2 === 1'b1) + 2.0 * (trim1 === 1'b1) + 1.0 * (trim0 === 1'b1);

  // bias_ok falls in the same time step as en, vdd or iref
  assign bias_ok = powered && supply_ok && ref_ok && bias_up;

  // RELEASE STEP
  // the QFG gates take a small charge as the switches open, which the CMFB removes
  always @(negedge qfg_rst) if (powered) cm = cm + step_rel;

  // TIME STEP
  real dt, vin, target, bias_factor, cm_factor;
  real k1_a1, k1_a2, k1_b1, k1_b2;
  real k2_a1, k2_a2, k2_b1, k2_b2;
  real p_a1, p_a2, p_b1, p_b2;

  initial begin
    // the parameter file is read in the first delta of time 0
    #0;
    bias = 0.0;
    v_a1 = 0.0; v_a2 = 0.0; v_b1 = 0.0; v_b2 = 0.0;
    cm = v_out_pd;
    qfg_error = 0.0;
    bias_up = 1'b0;
    dt = STEP_NS * 1e-9;

    // exact first-order steps, which stay stable for a time constant shorter than dt
    bias_factor = 1.0 - $exp(-dt / tau_bias);
    cm_factor = 1.0 - $exp(-dt / tau_cm);

    forever begin
      // bias start-up
      if (!powered) bias = 0.0;
      else begin
        target = (supply_ok && ref_ok) ? 1.0 : 0.0;
        bias = bias + (target - bias) * bias_factor;
      end
      bias_up = (bias >= ok_frac);

      // filter, second-order Runge-Kutta (Heun)
      gm_eff = powered ? gm * bias * (1.0 + gm_trim * (trim_code - trim_meas)) : 0.0;
      vin = inp - inn;

      k1_a1 = d_a1(vin, v_a1, v_a2);
      k1_a2 = d_a2(v_a1, v_a2);
      k1_b1 = d_b1(v_a2, v_b1, v_b2);
      k1_b2 = d_b2(v_b1, v_b2);
      p_a1 = v_a1 + dt * k1_a1;
      p_a2 = v_a2 + dt * k1_a2;
      p_b1 = v_b1 + dt * k1_b1;
      p_b2 = v_b2 + dt * k1_b2;
      k2_a1 = d_a1(vin, p_a1, p_a2);
      k2_a2 = d_a2(p_a1, p_a2);
      k2_b1 = d_b1(p_a2, p_b1, p_b2);
      k2_b2 = d_b2(p_b1, p_b2);
      v_a1 = v_a1 + 0.5 * dt * (k1_a1 + k2_a1);
      v_a2 = v_a2 + 0.5 * dt * (k1_a2 + k2_a2);
      v_b1 = v_b1 + 0.5 * dt * (k1_b1 + k2_b1);
      v_b2 = v_b2 + 0.5 * dt * (k1_b2 + k2_b2);

      // common mode and QFG node
      if (powered) begin
        cm = cm + (v_out_pd + bias * (v_out - v_out_pd) - cm) * cm_factor;
        qfg_error = (qfg_rst === 1'b1) ? 0.0 : qfg_error + drift * dt;
      end else begin
        v_a1 = 0.0; v_a2 = 0.0; v_b1 = 0.0; v_b2 = 0.0;
        cm = v_out_pd;
        qfg_error = 0.0;
      end

      // pins
      if (powered) begin
        vcm  = v_cm_pd + bias * (v_cm - v_cm_pd);
        outp = cm + 0.5 * v_b2;
        outn = cm - 0.5 * v_b2;
        i_vdd = i_pd + (i_on - i_pd) * bias;
      end else begin
        vcm  = v_cm_pd;
        outp = v_out_pd;
        outn = v_out_pd;
        i_vdd = i_pd;
      end

      #(STEP_NS);
    end
  end

endmodule

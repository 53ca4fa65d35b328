// Real-number model of the Coquill biquad and its wake-up, driven by the sequencer's outputs.

`timescale 1ns / 1ps

module coquill_model (
  input  logic clk,
  input  logic bias_en,
  input  logic follow,
  input  logic hold,
  input  logic hold_main,
  input  logic clear,
  input  logic ties,
  input  logic clk_en,
  input  real  vin,
  input  real  vcm,
  output real  vout
);

  localparam real STEP_NS = 10.0;  // time step of the continuous parts outside the phases
  // A phase is cut short by the non-overlap gap and the early phase's lead:
  // clkgen's shortest phase is 960 ns at ss_n40C_1v62 (clock generator note).
  localparam real PHASE_GAP = 40e-9;
  localparam int SCALARS = 33;     // scalar parameters, each given once in the file
  localparam int TABLE = 256;

  // PARAMETERS
  // Every one is read from the file named by +model_params, which the model
  // bench writes from its block simulations at its corner. The values here
  // are the typical design's, for reading only.
  real ca = 2.25e-12, cb = 2.25e-12;          // integrating capacitors (F)
  real c1 = 150e-15, c2 = 150e-15;            // input and feedback of the first integrator
  real c3 = 600e-15, c4 = 450e-15;            // coupling and damping of the second
  real cpar1 = 60e-15, cpar2 = 60e-15;        // virtual-ground node, OTA input and wiring
  real cout1 = 40e-15, cout2 = 10.06e-12;     // OTA output nodes with their loads
  real slew_up1 = 5e6, slew_down1 = 5e6;     // slew rates in each OTA's load (V/s)
  real slew_up2 = 2e6, slew_down2 = 2e6;
  real tau1 = 30e-9, tau2 = 60e-9;            // small-signal settling in each integrating phase (s)
  real tau_follow1 = 20e-9, tau_follow2 = 40e-9;  // as followers in WAKE
  real omega1 = 50e6, omega2 = 25e6;          // unity-gain frequency in each load (rad/s)
  real vgnd_on = 0.35, vgnd_off = 0.0;        // vgnd with the bias on, and where it falls to off
  real tau_vgnd = 0.2e-6, tau_vgnd_off = 5e-6;
  real t_bias = 0.3e-6;                       // bias_en to biased OTAs (s)
  real r_tie = 220e3;                         // tie switch with its series resistor (ohm)
  real c_release1 = 0.4e-12, c_release2 = 0.4e-12;  // output plate with its virtual ground, as the limiter sees it (F)
  real k_release1 = 0.8, k_release2 = 0.8;    // share of a plate step that reaches the virtual ground
  real tau_lag1 = 10e-9, tau_lag2 = 20e-9;    // OTA's non-dominant pole, from its phase margin (s)
  real slew_release2 = 2e6;                   // output OTA's slope towards its plate in RELEASE (V/s)

  // OTA transfer: input (vp - vm) that holds the output at each tabulated level
  int transfer_points = 2;
  real transfer_out [TABLE];
  real transfer_in [TABLE];

  // Transmission-gate on-resistance against the signal level
  int ron_points = 2;
  real ron_level [TABLE];
  real ron_value [TABLE];

  // Limiter: current drawn from the plate against (output - plate), at a few plate levels
  int limiter_plates = 0, limiter_drops = 0;
  real limiter_plate [4];
  real limiter_drop [TABLE];
  real limiter_current [4 * TABLE];

  // STATE
  real q1 = 0.0, q2 = 0.0;    // held voltage of CA and CB, output plate less virtual-ground plate
  real v1, vo;                // OTA outputs
  real a1, a2;                // virtual grounds
  real vg = 0.0;              // vgnd
  real vout_sampled;          // output as C2 last sampled it
  real biased_for = 0.0;      // time since bias_en rose (s)
  bit phase1 = 1'b0, phase2 = 1'b0;
  bit releasing = 1'b0;
  real rate1 = 0.0, rate2 = 0.0;  // OTA output slopes in RELEASE (V/s)

  assign vout = vo;

  // TABLES
  // Straight lines between the points, extended past the ends
  function automatic real ota_input(input real out);
    int i;
    for (i = 1; i < transfer_points - 1; i++)
      if (out < transfer_out[i]) break;
    return transfer_in[i - 1] + (out - transfer_out[i - 1])
        * (transfer_in[i] - transfer_in[i - 1]) / (transfer_out[i] - transfer_out[i - 1]);
  endfunction

  function automatic real ron(input real level);
    int i;
    for (i = 1; i < ron_points - 1; i++)
      if (level < ron_level[i]) break;
    return ron_value[i - 1] + (level - ron_level[i - 1])
        * (ron_value[i] - ron_value[i - 1]) / (ron_level[i] - ron_level[i - 1]);
  endfunction

  function automatic real limiter(input real plate, input real drop);
    int i, j;
    real low, high, share;
    for (j = 1; j < limiter_drops - 1; j++)
      if (drop < limiter_drop[j]) break;
    for (i = 1; i < limiter_plates - 1; i++)
      if (plate < limiter_plate[i]) break;
    share = (drop - limiter_drop[j - 1]) / (limiter_drop[j] - limiter_drop[j - 1]);
    low = limiter_current[(i - 1) * TABLE + j - 1]
        + share * (limiter_current[(i - 1) * TABLE + j] - limiter_current[(i - 1) * TABLE + j - 1]);
    high = limiter_current[i * TABLE + j - 1]
        + share * (limiter_current[i * TABLE + j] - limiter_current[i * TABLE + j - 1]);
    return low + (plate - limiter_plate[i - 1]) * (high - low) / (limiter_plate[i] - limiter_plate[i - 1]);
  endfunction

  // SETTLING
  // Output reached in `available` seconds by an OTA that slews while its
  // error exceeds slew * tau, and settles with tau below that.
  function automatic real settle(input real start, input real target, input real slew_up,
                                 input real slew_down, input real tau, input real available);
    real step, slew, linear_from, slewing;
    step = target - start;
    slew = step > 0 ? slew_up : slew_down;
    linear_from = slew * tau;
    if ($abs(step) <= linear_from) return target - step * $exp(-available / tau);
    slewing = ($abs(step) - linear_from) / slew;
    if (slewing >= available) return start + (step > 0 ? 1.0 : -1.0) * slew * available;
    return target - (step > 0 ? 1.0 : -1.0) * linear_from * $exp(-(available - slewing) / tau);
  endfunction

  // Output of an integrator at rest: vout = a + q, with a = vgnd - vid(vout)
  function automatic real at_rest(input real held);
    real out;
    out = vg + held;
    repeat (4) out = vg - ota_input(out) + held;
    return out;
  endfunction

  // PARAMETER FILE
  initial begin
    string path;
    reg [8*24-1:0] name;  // parameter names as packed text, which $fscanf fills reliably
    reg [8*256-1:0] rest;
    int fd, index, count, character, scalars;
    real value;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "coquill_model: no +model_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "coquill_model: cannot open %s", path);
    transfer_points = 0;
    ron_points = 0;
    scalars = 0;
    begin
      while (!$feof(fd)) begin
        // A line that starts with # is a comment.
        character = $fgetc(fd);
        while (character == " " || character == "\n" || character == "\t") character = $fgetc(fd);
        if (character == -1) break;
        if (character == "#") begin
          count = $fgets(rest, fd);
          continue;
        end
        count = $ungetc(character, fd);
        count = $fscanf(fd, "%s", name);
        if (count != 1) break;
        if (name == "limiter_plate" || name == "limiter_drop" || name == "limiter_current") begin
          if ($fscanf(fd, "%d", index) != 1 || $fscanf(fd, "%f", value) != 1 || index < 0 || index >= 4 * TABLE)
            $fatal(1, "coquill_model: %s: bad table line for %0s", path, name);
          if (name == "limiter_plate") begin
            if (index >= 4) $fatal(1, "coquill_model: %s: too many limiter plate levels", path);
            limiter_plate[index] = value;
            if (index + 1 > limiter_plates) limiter_plates = index + 1;
          end else if (name == "limiter_drop") begin
            if (index >= TABLE) $fatal(1, "coquill_model: %s: too many limiter drops", path);
            limiter_drop[index] = value;
            if (index + 1 > limiter_drops) limiter_drops = index + 1;
          end else begin
            // stored row by plate level, one row of TABLE drops each
            limiter_current[(index / limiter_drops) * TABLE + index % limiter_drops] = value;
          end
        end else if (name == "transfer" || name == "ron") begin
          if ($fscanf(fd, "%d", index) != 1 || $fscanf(fd, "%f", value) != 1 || index < 0 || index >= TABLE)
            $fatal(1, "coquill_model: %s: bad table line for %0s", path, name);
          if (name == "transfer") begin
            transfer_out[index] = value;
            if ($fscanf(fd, "%f", value) != 1) $fatal(1, "coquill_model: %s: transfer %0d has no input", path, index);
            transfer_in[index] = value;
            if (index + 1 > transfer_points) transfer_points = index + 1;
          end else begin
            ron_level[index] = value;
            if ($fscanf(fd, "%f", value) != 1) $fatal(1, "coquill_model: %s: ron %0d has no value", path, index);
            ron_value[index] = value;
            if (index + 1 > ron_points) ron_points = index + 1;
          end
        end else begin
          if ($fscanf(fd, "%f", value) != 1) $fatal(1, "coquill_model: %s: %0s has no value", path, name);
          scalars++;
          case (name)
            "ca": ca = value;
            "cb": cb = value;
            "c1": c1 = value;
            "c2": c2 = value;
            "c3": c3 = value;
            "c4": c4 = value;
            "cpar1": cpar1 = value;
            "cpar2": cpar2 = value;
            "cout1": cout1 = value;
            "cout2": cout2 = value;
            "slew_up1": slew_up1 = value;
            "slew_down1": slew_down1 = value;
            "slew_up2": slew_up2 = value;
            "slew_down2": slew_down2 = value;
            "tau1": tau1 = value;
            "tau2": tau2 = value;
            "tau_follow1": tau_follow1 = value;
            "tau_follow2": tau_follow2 = value;
            "omega1": omega1 = value;
            "omega2": omega2 = value;
            "vgnd_on": vgnd_on = value;
            "vgnd_off": vgnd_off = value;
            "tau_vgnd": tau_vgnd = value;
            "tau_vgnd_off": tau_vgnd_off = value;
            "t_bias": t_bias = value;
            "r_tie": r_tie = value;
            "c_release1": c_release1 = value;
            "c_release2": c_release2 = value;
            "k_release1": k_release1 = value;
            "k_release2": k_release2 = value;
            "tau_lag1": tau_lag1 = value;
            "tau_lag2": tau_lag2 = value;
            "slew_release2": slew_release2 = value;
            default: $fatal(1, "coquill_model: %s: unknown parameter %0s", path, name);
          endcase
        end
      end
      $fclose(fd);
      if (transfer_points < 2) $fatal(1, "coquill_model: %s: the OTA transfer needs two points", path);
      if (ron_points < 2) $fatal(1, "coquill_model: %s: the switch resistance needs two points", path);
      if (limiter_plates < 2 || limiter_drops < 2)
        $fatal(1, "coquill_model: %s: the limiter table needs two plate levels and two drops", path);
      if (scalars != SCALARS)
        $fatal(1, "coquill_model: %s: %0d scalar parameters where %0d are needed", path, scalars, SCALARS);
    end
    v1 = vcm;
    vo = vcm;
    a1 = vcm;
    a2 = vcm;
    vout_sampled = vcm;
  end

  // PHASES
  // Phase 1 runs while clk is high and phase 2 while it is low. The first phase
  // after clk_en rises is phase 2, and phase 1 follows every phase 2, so the
  // last phase before the clocks stop is a complete phase 1. Each integrator
  // is updated at the end of its phase from the charge kept on its virtual
  // ground, with the OTA's finite gain and its settling in the phase.
  real half_period = 1e-6;
  realtime last_edge = 0;

  always @(posedge clk) begin
    if (last_edge > 0) half_period = ($realtime - last_edge) * 1e-9;
    last_edge = $realtime;
    if (phase2) end_phase2();
    phase1 = phase2;
    phase2 = 1'b0;
  end

  always @(negedge clk) begin
    if (last_edge > 0) half_period = ($realtime - last_edge) * 1e-9;
    last_edge = $realtime;
    if (phase1) end_phase1();
    phase1 = 1'b0;
    phase2 = clk_en && !hold_main;
  end

  // First integrator, phase 1: C1 from vin and C2 from the sampled output
  // join its virtual ground.
  //   CA q1' = CA q1 + C1 (a1' - vin - vg + vcm) + C2 (a1' - vcm - vg + vout_sampled)
  //            + Cpar1 (a1' - a1),   v1' = a1' + q1',   a1' = vg - vid(v1')
  task automatic end_phase1();
    real q_new, v_new, a_new;
    a_new = vg;
    repeat (4) begin
      q_new = q1 + (c1 * (a_new - vin - vg + vcm) + c2 * (a_new - vcm - vg + vout_sampled)
                    + cpar1 * (a_new - a1)) / ca;
      v_new = a_new + q_new;
      a_new = vg - ota_input(v_new);
    end
    keep_reached_share(v1, a1, q1, v_new, q_new, half_period - PHASE_GAP - ron(vin) * c1,
                       slew_up1, slew_down1, tau1);
  endtask

  // Second integrator, phase 2: C3 from v1 and the damping C4 from the output.
  //   (CB + C4) vo' = CB (q2 + a2') + C3 (a2' - v1 - vg + vcm) + C4 (a2' - vg + vcm)
  //                   + Cpar2 (a2' - a2),   q2' = vo' - a2'
  task automatic end_phase2();
    real q_new, v_new, a_new;
    a_new = vg;
    repeat (4) begin
      v_new = (cb * (q2 + a_new) + c3 * (a_new - v1 - vg + vcm) + c4 * (a_new - vg + vcm)
               + cpar2 * (a_new - a2)) / (cb + c4);
      q_new = v_new - a_new;
      a_new = vg - ota_input(v_new);
    end
    keep_reached_share(vo, a2, q2, v_new, q_new, half_period - PHASE_GAP - ron(v1) * c3,
                       slew_up2, slew_down2, tau2);
    vout_sampled = vo;
  endtask

  // The integrator keeps the share of its charge step that the output reached
  // in the phase, and the output then rests on the held voltage.
  task automatic keep_reached_share(inout real out, inout real a, inout real held, input real out_new,
                                    input real held_new, input real available, input real slew_up,
                                    input real slew_down, input real tau);
    real reached, share;
    reached = settle(out, out_new, slew_up, slew_down, tau, available);
    share = (out_new == out) ? 1.0 : (reached - out) / (out_new - out);
    held = held + share * (held_new - held);
    out = at_rest(held);
    a = out - held;
  endtask

  // PRESET
  // The settled state of a DC input `offset` above vcm, with vgnd at its
  // working level: vout - vcm = (C1/C2) offset and v1 - vcm = -(C4/C3) of that.
  task automatic preset(input real offset);
    vg = vgnd_on;
    vo = vcm + offset * c1 / c2;
    v1 = vcm - offset * c1 / c2 * c4 / c3;
    a1 = vg - ota_input(v1);
    a2 = vg - ota_input(vo);
    q1 = v1 - a1;
    q2 = vo - a2;
    vout_sampled = vo;
  endtask

  // RELEASE
  // The limiter draws its current from the output plate. A plate step
  // reaches the virtual ground through the integrating capacitor in the
  // share k, so the held voltage moves by the rest while the charge on the
  // virtual ground stays. The OTA integrates its input error onto its output
  // at its unity-gain frequency, with its non-dominant pole as a lag, and no
  // faster than it slews.
  localparam int RELEASE_STEPS = 10;

  task automatic release_step(inout real out, inout real a, inout real held, inout real rate,
                              input real c_release, input real k_release, input real omega,
                              input real tau_lag, input real slew_up, input real slew_down);
    real h, plate, plate_step, target;
    h = STEP_NS * 1e-9 / RELEASE_STEPS;
    plate = a + held;
    plate_step = -limiter(plate, out - plate) * h / c_release;
    a = a + k_release * plate_step;
    held = held + (1.0 - k_release) * plate_step;
    target = omega * (vg - a - ota_input(out));
    rate = rate + (target - rate) * h / tau_lag;
    if (rate > slew_up) rate = slew_up;
    if (rate < -slew_down) rate = -slew_down;
    out = out + rate * h;
  endtask

  // The main switch closes on the plate and the loop brings the virtual
  // ground back to rest. Its charge is kept, so held - (1 - k)/k a is too.
  task automatic end_release(inout real out, inout real a, inout real held, input real k_release);
    real kept, share;
    share = (1.0 - k_release) / k_release;
    kept = held - share * a;
    repeat (4) begin
      a = vg - ota_input(out);
      held = kept + share * a;
      out = a + held;
    end
  endtask

  // CONTINUOUS PARTS
  // Bias, vgnd, ties, followers and the current-limited reconnection move in
  // steps of STEP_NS. Outside RUN the phases do not run.
  always #(STEP_NS) begin : continuous
    real dt, target1, target2;
    bit biased, tied;
    dt = STEP_NS * 1e-9;

    // bias and vgnd
    biased_for = bias_en ? biased_for + dt : 0.0;
    biased = bias_en && biased_for >= t_bias;
    if (biased) vg = vgnd_on + (vg - vgnd_on) * $exp(-dt / tau_vgnd);
    else vg = vgnd_off + (vg - vgnd_off) * $exp(-dt / tau_vgnd_off);

    if (releasing && !(biased && !hold && hold_main)) begin
      releasing = 1'b0;
      end_release(v1, a1, q1, k_release1);
      end_release(vo, a2, q2, k_release2);
    end

    // Ties close only once the bias is off, and pull each node to vcm through
    // their resistors.
    tied = ties && !bias_en;
    if (tied) begin
      v1 = vcm + (v1 - vcm) * $exp(-dt / (r_tie * cout1));
      vo = vcm + (vo - vcm) * $exp(-dt / (r_tie * cout2));
      a1 = vcm + (a1 - vcm) * $exp(-dt / (r_tie * cpar1));
      a2 = vcm + (a2 - vcm) * $exp(-dt / (r_tie * cpar2));
    end else if (biased && follow) begin
      // Followers: each output is joined to its own virtual ground. In CLEAR
      // both plates meet there too, so the held voltages are lost.
      if (!hold) begin
        q1 = 0.0;
        q2 = 0.0;
      end
      target1 = v1;
      target2 = vo;
      repeat (4) begin
        target1 = vg - ota_input(target1);
        target2 = vg - ota_input(target2);
      end
      v1 = settle(v1, target1, slew_up1, slew_down1, tau_follow1, dt);
      vo = settle(vo, target2, slew_up2, slew_down2, tau_follow2, dt);
      a1 = v1;
      a2 = vo;
    end else if (biased && !hold && hold_main) begin
      if (!releasing) begin
        rate1 = 0.0;
        rate2 = 0.0;
      end
      releasing = 1'b1;
      repeat (RELEASE_STEPS) begin
        release_step(v1, a1, q1, rate1, c_release1, k_release1, omega1, tau_lag1, slew_up1, slew_down1);
        release_step(vo, a2, q2, rate2, c_release2, k_release2, omega2, tau_lag2, slew_release2, slew_release2);
      end
    end else if (biased && !hold && !hold_main && !phase1 && !phase2) begin
      // Main switches closed and no phase running: each output rests on its plate.
      v1 = at_rest(q1);
      vo = at_rest(q2);
      a1 = v1 - q1;
      a2 = vo - q2;
    end
  end

endmodule

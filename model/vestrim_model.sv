`timescale 1ns / 1ps

module vestrim_model (input logic clk, input logic reset_n, input real u, input logic [5:0] trim, output logic y);

  // loaded from +params=FILE at time 0; a bench may overwrite one by a hierarchical
  // assignment after time 0 (the trim harness sets ota1_offset_v that way)
  real full_scale_v;
  real int1_input_gain, int1_dac_gain, int1_top_ratio;
  real int1_error_1, int1_error_2, int1_error_3, int1_error_4, int1_error_5;
  real int1_error_low_v, int1_error_high_v;
  real int1_kick, int1_error_kept, int1_settle_ns;
  real int1_rise_tau_ns, int1_rise_slew_v_per_us, int1_fall_tau_ns, int1_fall_slew_v_per_us;
  real int1_clip_high_v, int1_clip_low_v;
  real int2_input_gain, int2_dac_gain, int2_top_ratio;
  real int2_error_1, int2_error_2, int2_error_3, int2_error_4, int2_error_5;
  real int2_error_low_v, int2_error_high_v;
  real int2_kick, int2_error_kept, int2_settle_ns;
  real int2_rise_tau_ns, int2_rise_slew_v_per_us, int2_fall_tau_ns, int2_fall_slew_v_per_us;
  real int2_clip_high_v, int2_clip_low_v;
  real comp_trip_high_v, comp_trip_low_v;
  real trim_pos_1, trim_pos_2, trim_pos_4, trim_pos_8, trim_pos_16;
  real trim_neg_1, trim_neg_2, trim_neg_4, trim_neg_8, trim_neg_16;
  real ota1_offset_v;
  real noise_ktc_fs, noise_ota1_thermal_fs, noise_ota1_flicker_fs;
  real noise_seed;

  localparam int COUNT = 56;
  localparam int NOISE_SCALE = 1000000;

  real x1, x2;
  real int1_residual_v, int1_end_ph2_v;
  integer noise_state;

  // parameter file
  initial begin : load
    string file, line;
    logic [8*32-1:0] name;
    real value;
    integer fd, index;
    bit [COUNT-1:0] seen;

    if (!$value$plusargs("params=%s", file)) $fatal(1, "vestrim_model: no +params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "vestrim_model: cannot open %s", file);
    seen = '0;
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "vestrim_model: unreadable line in %s: %s", file, line);
      begin
        case (name)
          "full_scale_v":            begin full_scale_v = value; index = 0; end
          "int1_input_gain":         begin int1_input_gain = value; index = 1; end
          "int1_dac_gain":           begin int1_dac_gain = value; index = 2; end
          "int1_top_ratio":          begin int1_top_ratio = value; index = 3; end
          "int1_error_1":            begin int1_error_1 = value; index = 4; end
          "int1_error_2":            begin int1_error_2 = value; index = 5; end
          "int1_error_3":            begin int1_error_3 = value; index = 6; end
          "int1_error_4":            begin int1_error_4 = value; index = 7; end
          "int1_error_5":            begin int1_error_5 = value; index = 8; end
          "int1_error_low_v":        begin int1_error_low_v = value; index = 9; end
          "int1_error_high_v":       begin int1_error_high_v = value; index = 10; end
          "int1_kick":               begin int1_kick = value; index = 11; end
          "int1_error_kept":         begin int1_error_kept = value; index = 12; end
          "int1_rise_tau_ns":        begin int1_rise_tau_ns = value; index = 13; end
          "int1_rise_slew_v_per_us": begin int1_rise_slew_v_per_us = value; index = 14; end
          "int1_fall_tau_ns":        begin int1_fall_tau_ns = value; index = 15; end
          "int1_fall_slew_v_per_us": begin int1_fall_slew_v_per_us = value; index = 16; end
          "int1_settle_ns":          begin int1_settle_ns = value; index = 17; end
          "int1_clip_high_v":        begin int1_clip_high_v = value; index = 18; end
          "int1_clip_low_v":         begin int1_clip_low_v = value; index = 19; end
          "int2_input_gain":         begin int2_input_gain = value; index = 20; end
          "int2_dac_gain":           begin int2_dac_gain = value; index = 21; end
          "int2_top_ratio":          begin int2_top_ratio = value; index = 22; end
          "int2_error_1":            begin int2_error_1 = value; index = 23; end
          "int2_error_2":            begin int2_error_2 = value; index = 24; end
          "int2_error_3":            begin int2_error_3 = value; index = 25; end
          "int2_error_4":            begin int2_error_4 = value; index = 26; end
          "int2_error_5":            begin int2_error_5 = value; index = 27; end
          "int2_error_low_v":        begin int2_error_low_v = value; index = 28; end
          "int2_error_high_v":       begin int2_error_high_v = value; index = 29; end
          "int2_kick":               begin int2_kick = value; index = 30; end
          "int2_error_kept":         begin int2_error_kept = value; index = 31; end
          "int2_rise_tau_ns":        begin int2_rise_tau_ns = value; index = 32; end
          "int2_rise_slew_v_per_us": begin int2_rise_slew_v_per_us = value; index = 33; end
          "int2_fall_tau_ns":        begin int2_fall_tau_ns = value; index = 34; end
          "int2_fall_slew_v_per_us": begin int2_fall_slew_v_per_us = value; index = 35; end
          "int2_settle_ns":          begin int2_settle_ns = value; index = 36; end
          "int2_clip_high_v":        begin int2_clip_high_v = value; index = 37; end
          "int2_clip_low_v":         begin int2_clip_low_v = value; index = 38; end
          "comp_trip_high_v":        begin comp_trip_high_v = value; index = 39; end
          "comp_trip_low_v":         begin comp_trip_low_v = value; index = 40; end
          "trim_pos_1":              begin trim_pos_1 = value; index = 41; end
          "trim_pos_2":              begin trim_pos_2 = value; index = 42; end
          "trim_pos_4":              begin trim_pos_4 = value; index = 43; end
          "trim_pos_8":              begin trim_pos_8 = value; index = 44; end
          "trim_pos_16":             begin trim_pos_16 = value; index = 45; end
          "trim_neg_1":              begin trim_neg_1 = value; index = 46; end
          "trim_neg_2":              begin trim_neg_2 = value; index = 47; end
          "trim_neg_4":              begin trim_neg_4 = value; index = 48; end
          "trim_neg_8":              begin trim_neg_8 = value; index = 49; end
          "trim_neg_16":             begin trim_neg_16 = value; index = 50; end
          "ota1_offset_v":           begin ota1_offset_v = value; index = 51; end
          "noise_ktc_fs":            begin noise_ktc_fs = value; index = 52; end
          "noise_ota1_thermal_fs":   begin noise_ota1_thermal_fs = value; index = 53; end
          "noise_ota1_flicker_fs":   begin noise_ota1_flicker_fs = value; index = 54; end
          "noise_seed":              begin noise_seed = value; index = 55; end
          default: $fatal(1, "vestrim_model: unknown parameter %s in %s", name, file);
        endcase
        seen[index] = 1'b1;
      end
    end
    $fclose(fd);
    if (!(&seen)) $fatal(1, "vestrim_model: %s lacks parameters (found %b)", file, seen);
    noise_state = $rtoi(noise_seed);
  end

  function real gaussian(input real sigma);
    integer draw;
    draw = $dist_normal(noise_state, 0, NOISE_SCALE);
    return sigma * draw / NOISE_SCALE;
  endfunction

  // summing-node error over output, volts; straight on past the staircase's ends
  function real error_v(input real x, e1, e2, e3, e4, e5, low, high);
    real bounded, slope;
    bounded = x > high ? high : (x < low ? low : x);
    slope = e1 + bounded * (2.0 * e2 + bounded * (3.0 * e3 + bounded * (4.0 * e4 + bounded * 5.0 * e5)));
    return bounded * (e1 + bounded * (e2 + bounded * (e3 + bounded * (e4 + bounded * e5))))
      + slope * (x - bounded);
  endfunction

  function real error1(input real x);
    return error_v(x, int1_error_1, int1_error_2, int1_error_3, int1_error_4, int1_error_5,
                   int1_error_low_v, int1_error_high_v);
  endfunction

  function real error2(input real x);
    return error_v(x, int2_error_1, int2_error_2, int2_error_3, int2_error_4, int2_error_5,
                   int2_error_low_v, int2_error_high_v);
  endfunction

  // output error left at the end of ph2, target less output: the step starts kick times its
  // size the wrong way, then closes as d(error)/dt = -slew tanh(error / (slew tau)), slewing
  // far out and linear near the end
  function real settle(input real start, target, kick, rise_tau_ns, rise_slew_v_per_us, fall_tau_ns,
                       fall_slew_v_per_us, window_ns);
    real step, reach, knee, remaining, tau_ns, slew_v_per_us;
    step = target - start;
    tau_ns = step > 0.0 ? rise_tau_ns : fall_tau_ns;
    slew_v_per_us = step > 0.0 ? rise_slew_v_per_us : fall_slew_v_per_us;
    if (tau_ns <= 0.0) return 0.0;
    reach = (1.0 + kick) * (step < 0.0 ? -step : step);
    knee = slew_v_per_us * 1e-3 * tau_ns;
    if (knee <= 0.0) remaining = reach * $exp(-window_ns / tau_ns);
    else remaining = knee * $asinh($sinh(reach / knee > 700.0 ? 700.0 : reach / knee) * $exp(-window_ns / tau_ns));
    return step < 0.0 ? -remaining : remaining;
  endfunction

  function real clip(input real x, low, high);
    return x > high ? high : (x < low ? low : x);
  endfunction

  function real trim_fs(input logic [5:0] code);
    real units;
    units = 0.0;
    if (code[5]) begin
      if (code[0]) units += trim_neg_1;
      if (code[1]) units += trim_neg_2;
      if (code[2]) units += trim_neg_4;
      if (code[3]) units += trim_neg_8;
      if (code[4]) units += trim_neg_16;
    end else begin
      if (code[0]) units += trim_pos_1;
      if (code[1]) units += trim_pos_2;
      if (code[2]) units += trim_pos_4;
      if (code[3]) units += trim_pos_8;
      if (code[4]) units += trim_pos_16;
    end
    return units / 120.0;
  endfunction

  // one cycle from the edge that starts ph2: both integrators take y, int2 takes the x1 that
  // it sampled in ph1, and the comparator decides on the new x2 at the next ph1
  always @(posedge clk or negedge reset_n) begin : cycle
    real feedback, input_fs, charge1, target1, leaky1, charge2, target2, leaky2, fs;
    real x1_v, x2_v, target1_v, target2_v, x1_next, x2_next, error_target, noise_sigma;
    if (!reset_n) begin
      x1 = 0.0;
      x2 = 0.0;
      int1_residual_v = 0.0;
      int1_end_ph2_v = 0.0;
      y <= 1'b0;
    end else begin
      fs = full_scale_v;
      feedback = y ? 1.0 : -1.0;

      // one draw a cycle for the white sources, all at the input
      noise_sigma = $sqrt(noise_ktc_fs ** 2   // kT/C of Cs1 and Cdac1 with their switches
        + noise_ota1_thermal_fs ** 2         // .noise of ota1 in ph2, thermal, folded
        + noise_ota1_flicker_fs ** 2);       // .noise of ota1 in ph2, flicker in band
      input_fs = noise_sigma != 0.0 ? u + gaussian(noise_sigma) : u;

      charge1 = int1_input_gain * input_fs     // Cs1 over Ci1, units and extracted couplings
        - int1_dac_gain * feedback             // Cdac1 over Ci1, units and extracted couplings
        - int1_dac_gain * trim_fs(trim)        // trim_weights at the corner
        - int1_top_ratio * ota1_offset_v / fs; // ota1 offset, about doubled at the input
      target1 = x1 + charge1;
      x1_v = x1 * fs;
      target1_v = target1 * fs;
      error_target = error1(target1_v);
      leaky1 = target1_v - int1_top_ratio * error_target - (error_target - error1(x1_v));  // int1_gain staircase
      int1_residual_v = settle(x1_v, leaky1, int1_kick, int1_rise_tau_ns, int1_rise_slew_v_per_us,
                               int1_fall_tau_ns, int1_fall_slew_v_per_us, int1_settle_ns);  // char_int1_step fit
      int1_end_ph2_v = leaky1 - int1_residual_v;

      // the top plates drop their share of the residual at the ph1 reset; the rest of it
      // flows back onto Ci1 as the ota settles again in ph1
      x1_next = leaky1 - int1_error_kept * int1_residual_v;
      x1_next = clip(x1_next, int1_clip_low_v, int1_clip_high_v);  // char_ota_swing, ota1 at 40 dB

      charge2 = int2_input_gain * x1           // Cs2 over Ci2 in int2's schematic
        - int2_dac_gain * feedback;            // Cdac2 over Ci2 in int2's schematic
      target2 = x2 + charge2;
      x2_v = x2 * fs;
      target2_v = target2 * fs;
      error_target = error2(target2_v);
      leaky2 = target2_v - int2_top_ratio * error_target - (error_target - error2(x2_v));  // ota2_ac dc loop gain
      x2_next = leaky2 - int2_error_kept * settle(x2_v, leaky2, int2_kick, int2_rise_tau_ns, int2_rise_slew_v_per_us,
                                                  int2_fall_tau_ns, int2_fall_slew_v_per_us,
                                                  int2_settle_ns);  // char_int2_step fit
      x2_next = clip(x2_next, int2_clip_low_v, int2_clip_high_v);  // char_ota_swing, ota2 at 40 dB

      x1 = x1_next / fs;
      x2 = x2_next / fs;

      // comp_offset trip points, which hold y between them
      if (x2_next > comp_trip_high_v) y <= 1'b1;
      else if (x2_next < comp_trip_low_v) y <= 1'b0;
    end
  end

endmodule

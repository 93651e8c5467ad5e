`timescale 1ns / 1ps

// Real-number model of the bordrive loop as built: two switched-capacitor integrators, the summer
// and 1.5-bit quantizer, the gate drivers, bridge and speaker, and the filtered feedback divider.
// Every corner- or sample-dependent figure is a real variable below. A bench may set any of them
// by hierarchical assignment, or load them from a file of "name value" lines named by the plusarg
// +model_params=FILE before the first clock edge.
module bordrive_model (
  input  logic       clk,
  input  real        vin,
  input  real        vddh,
  input  logic       cal,
  input  logic [5:0] trim,
  output logic       qp,
  output logic       qn,
  output real        vout
);
  // first integrator and OTA1
  real cin = 1.567e-12;
  real cfb = 2.090e-12;
  real cfb_plate = 2.19e-12;  // all capacitance on one Cfb left plate, which loads the tap in p1
  real cint1 = 6.27e-12;
  real c_node1 = 0.2e-12;
  real ota1_gain = 3000;
  real ota1_vos = 0;

  // second integrator and OTA2
  real cs2 = 0.52e-12;
  real cint2 = 2.09e-12;
  real ota2_gain = 3000;
  real ota2_vos = 0;

  // summer, thresholds and comparators
  real sum_a1 = 0.275e-12;
  real sum_a2 = 0.330e-12;
  real sum_x = 0.125e-12;
  real sum_th = 0.1275e-12;
  real sum_tap = 0.053e-12;
  real sum_total = 1.67e-12;
  real vth_ratio = 1.0 / 12;
  real cmp_p_vos = 0;
  real cmp_n_vos = 0;

  // gate drivers, bridge and speaker
  real edge_delay = 6e-9;
  real dead_time = 2e-9;
  real ron = 1.0;
  real ron_ls = 0.45;
  real diode = 0.7;
  real load_r = 8.0;
  real load_l = 20e-6;

  // feedback divider
  real div_ratio = 9.0 / 35;
  real div_r_total = 29.2e3;
  real tap_tau = 175e-9;

  // trim DAC, the steered current of each bit and the half-LSB unit
  real trim_bit0 = 3.49e-9;
  real trim_bit1 = 6.97e-9;
  real trim_bit2 = 13.95e-9;
  real trim_bit3 = 27.89e-9;
  real trim_bit4 = 55.78e-9;
  real trim_bit5 = 111.6e-9;
  real trim_half = 3.49e-9;

  // clock phases and the supply currents other than the bridge's
  real phase_gap = 3e-9;
  real vdd_current = 0.3e-3;
  real vddh_static_current = 3e-6;

  // figures a bench reads
  real supply_current;
  real load_current;
  real load_mean;
  real y1, y2;

  logic strobe, p1, p2;
  logic [1:0] drive_a, drive_b;
  real period, tap_sample, tap_end, trim_current, cmp_p, cmp_n, vddh_current, ron_hs;

  assign ron_hs = ron - ron_ls;
  assign supply_current = vdd_current + vddh_static_current + vddh_current;

  clockgen clocks (.clk, .gap(phase_gap), .strobe, .p1, .p2, .period);

  trimdac dac (
    .code(trim), .bit0(trim_bit0), .bit1(trim_bit1), .bit2(trim_bit2), .bit3(trim_bit3), .bit4(trim_bit4),
    .bit5(trim_bit5), .half(trim_half), .current(trim_current)
  );

  int1 first (
    .p1, .p2, .cal, .vin, .tap_sample, .trim_current, .period, .cin, .cfb, .cint(cint1), .c_node(c_node1),
    .gain(ota1_gain), .vos(ota1_vos), .y1
  );

  int2 second (.p1, .p2, .y1, .cs2, .cint(cint2), .gain(ota2_gain), .vos(ota2_vos), .y2);

  summer sum (
    .p2, .y1, .y2, .vin, .vddh, .ca1(sum_a1), .ca2(sum_a2), .cx(sum_x), .cth(sum_th), .ctotal(sum_total),
    .vth_ratio, .tap(tap_end), .ctap(sum_tap), .cmp_p, .cmp_n
  );

  quantizer decide (.strobe, .cmp_p, .cmp_n, .vos_p(cmp_p_vos), .vos_n(cmp_n_vos), .qp, .qn);

  gatedrive drivers (.qp, .qn, .edge_delay, .dead_time, .drive_a, .drive_b);

  bridge output_stage (
    .drive_a, .drive_b, .strobe, .p1, .p2, .vddh, .ron_hs, .ron_ls, .diode, .load_r, .load_l, .div_ratio,
    .div_r_total, .tap_tau, .cfb(cfb_plate), .tap_sample, .tap_end, .vout, .vddh_current, .load_mean, .load_current
  );

  // parameter file
  initial begin : load
    string path, line, name;
    int file, count, number;
    real value;
    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "model: cannot open %s", path);
      number = 0;
      while (!$feof(file)) begin
        line = "";
        if ($fgets(line, file) == 0) break;
        number++;
        if (line.len() == 0 || line == "\n" || line.substr(0, 0) == "#") continue;
        count = $sscanf(line, "%s %f", name, value);
        if (count != 2) $fatal(1, "model: %s line %0d is not a name and a number: %s", path, number, line);
        set(name, value, path, number);
      end
      $fclose(file);
    end
  end

  task automatic set(input string name, input real value, input string path, input int number);
    if (name == "cin") cin = value;
    else if (name == "cfb") cfb = value;
    else if (name == "cfb_plate") cfb_plate = value;
    else if (name == "cint1") cint1 = value;
    else if (name == "c_node1") c_node1 = value;
    else if (name == "ota1_gain") ota1_gain = value;
    else if (name == "ota1_vos") ota1_vos = value;
    else if (name == "cs2") cs2 = value;
    else if (name == "cint2") cint2 = value;
    else if (name == "ota2_gain") ota2_gain = value;
    else if (name == "ota2_vos") ota2_vos = value;
    else if (name == "sum_a1") sum_a1 = value;
    else if (name == "sum_a2") sum_a2 = value;
    else if (name == "sum_x") sum_x = value;
    else if (name == "sum_th") sum_th = value;
    else if (name == "sum_tap") sum_tap = value;
    else if (name == "sum_total") sum_total = value;
    else if (name == "vth_ratio") vth_ratio = value;
    else if (name == "cmp_p_vos") cmp_p_vos = value;
    else if (name == "cmp_n_vos") cmp_n_vos = value;
    else if (name == "edge_delay") edge_delay = value;
    else if (name == "dead_time") dead_time = value;
    else if (name == "ron") ron = value;
    else if (name == "ron_ls") ron_ls = value;
    else if (name == "diode") diode = value;
    else if (name == "load_r") load_r = value;
    else if (name == "load_l") load_l = value;
    else if (name == "div_ratio") div_ratio = value;
    else if (name == "div_r_total") div_r_total = value;
    else if (name == "tap_tau") tap_tau = value;
    else if (name == "trim_bit0") trim_bit0 = value;
    else if (name == "trim_bit1") trim_bit1 = value;
    else if (name == "trim_bit2") trim_bit2 = value;
    else if (name == "trim_bit3") trim_bit3 = value;
    else if (name == "trim_bit4") trim_bit4 = value;
    else if (name == "trim_bit5") trim_bit5 = value;
    else if (name == "trim_half") trim_half = value;
    else if (name == "phase_gap") phase_gap = value;
    else if (name == "vdd_current") vdd_current = value;
    else if (name == "vddh_static_current") vddh_static_current = value;
    else $fatal(1, "model: %s line %0d names no model figure: %s", path, number, name);
  endtask
endmodule

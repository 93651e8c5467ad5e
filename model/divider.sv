`timescale 1ns / 1ps

// res_high_po divider of each bridge node with its filtered tap. The bridge calls advance() for
// every stretch of time in which its node voltages follow u + w exp(-t/tau_load), and set_p1()
// when int1 connects or releases its Cfb left plates.
module divider (
  input  real ratio,      // unloaded DC ratio of the tap, 9/35 by design
  input  real r_total,    // whole string of one node, ohm
  input  real tau,        // tap time constant without Cfb, s
  input  real cfb,
  output real tap_p,
  output real tap_n,
  output real tap_sample  // differential tap on the Cfb left plates at the end of p1
);
  real plate_p, plate_n, r_thevenin, c_filter;
  logic connected;

  initial begin
    tap_p = 0;
    tap_n = 0;
    plate_p = 0;
    plate_n = 0;
    tap_sample = 0;
    connected = 0;
  end

  assign r_thevenin = ratio * (1 - ratio) * r_total;
  assign c_filter = tau / r_thevenin;

  function automatic real follow(real v0, real u, real w, real tau_load, real tau_tap, real dt);
    real settled;
    settled = ratio * u + (v0 - ratio * u) * $exp(-dt / tau_tap);
    if (w == 0 || tau_load <= 0) return settled;
    if ($abs(tau_load - tau_tap) < 1e-3 * tau_tap)
      return settled + ratio * w * dt / tau_tap * $exp(-dt / tau_tap);
    return settled + ratio * w * tau_load / (tau_load - tau_tap) * ($exp(-dt / tau_load) - $exp(-dt / tau_tap));
  endfunction

  task automatic advance(input real u_p, input real w_p, input real u_n, input real w_n, input real tau_load,
                         input real dt);
    real tau_tap;
    tau_tap = r_thevenin * (c_filter + (connected ? cfb : 0.0));
    tap_p = follow(tap_p, u_p, w_p, tau_load, tau_tap, dt);
    tap_n = follow(tap_n, u_n, w_n, tau_load, tau_tap, dt);
  endtask

  // Cfb shares its charge with the tap filter when it connects. Its left plates are shorted
  // together in p2, so they come back at the common mode of the last sample.
  task automatic set_p1(input logic level);
    if (level && !connected) begin
      tap_p = (c_filter * tap_p + cfb * plate_p) / (c_filter + cfb);
      tap_n = (c_filter * tap_n + cfb * plate_n) / (c_filter + cfb);
    end else if (!level && connected) begin
      tap_sample = tap_p - tap_n;
      plate_p = 0.5 * (tap_p + tap_n);
      plate_n = plate_p;
    end
    connected = level;
  endtask
endmodule

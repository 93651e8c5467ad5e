`timescale 1ns / 1ps

// H-bridge legs into the speaker. Between events the load current follows an exact exponential:
// a conducting device sets its node through its on-resistance, and an open leg carrying current
// sits a diode drop beyond its rail until the current reaches zero.
module bridge (
  input  logic [1:0] drive_a,
  input  logic [1:0] drive_b,
  input  logic       strobe,
  input  logic       p1,
  input  logic       p2,
  input  real        vddh,
  input  real        ron_hs,
  input  real        ron_ls,
  input  real        diode,       // body-diode drop, V
  input  real        load_r,
  input  real        load_l,
  input  real        div_ratio,
  input  real        div_r_total,
  input  real        tap_tau,
  input  real        cfb,
  output real        tap_sample,
  output real        tap_end,     // differential tap at the end of p2, for the summer's tap plates
  output real        vout,        // mean of outp - outn over the last period, V
  output real        vddh_current, // mean over the last period, A
  output real        load_mean,    // mean load current over the last period, A
  output real        load_current
);
  localparam logic [1:0] LOW = 2'd0, HIGH = 2'd1, OFF = 2'd2;

  real tap_p, tap_n;
  logic p2_last = 0;
  divider tap (
    .ratio(div_ratio), .r_total(div_r_total), .tau(tap_tau), .cfb(cfb),
    .tap_p(tap_p), .tap_n(tap_n), .tap_sample(tap_sample)
  );

  logic [1:0] state_a = LOW, state_b = LOW;
  real supply = 0, last_time = 0, period_start = 0, area = 0, charge = 0, flow = 0;

  initial begin
    load_current = 0;
    load_mean = 0;
    vout = 0;
    vddh_current = 0;
  end

  // Node of leg A as e - r i with i leaving it into the load, leg B as e + r i with i entering it.
  // An open leg without current floats on its partner through the load.
  task automatic leg(input logic [1:0] state, input logic source, input real i, output real e, output real r,
                     output logic open);
    open = 0;
    r = 0;
    case (state)
      HIGH: begin e = supply; r = ron_hs; end
      LOW: begin e = 0; r = ron_ls; end
      default:
        if (i == 0) begin e = 0; open = 1; end
        else if ((i > 0) == source) e = -diode;
        else e = supply + diode;
    endcase
  endtask

  task automatic run(input real dt);
    real e_a, r_a, e_b, r_b, r_series, i_final, tau, piece, decay, i_integral, u_a, w_a, u_b, w_b, v_a, v_b;
    logic open_a, open_b, stops;
    while (dt > 0) begin
      leg(state_a, 1, load_current, e_a, r_a, open_a);
      leg(state_b, 0, load_current, e_b, r_b, open_b);

      if (open_a || open_b) begin
        v_b = open_b ? (open_a ? 0.0 : e_a) : e_b;
        v_a = open_a ? v_b : e_a;
        tap.advance(v_a, 0, v_b, 0, 0, dt);
        area += (v_a - v_b) * dt;
        charge += ((state_a == HIGH ? v_a : 0) + (state_b == HIGH ? v_b : 0)) / div_r_total * dt;
        dt = 0;
      end else begin
        r_series = load_r + r_a + r_b;
        i_final = (e_a - e_b) / r_series;
        tau = load_l / r_series;
        piece = dt;

        // an open leg's diode stops at zero current
        stops = (state_a == OFF || state_b == OFF) && (load_current > 0) != (i_final > 0);
        if (stops) piece = tau * $ln((load_current - i_final) / (-i_final));
        if (piece >= dt) begin
          piece = dt;
          stops = 0;
        end

        decay = $exp(-piece / tau);
        i_integral = i_final * piece + (load_current - i_final) * tau * (1 - decay);
        u_a = e_a - r_a * i_final;
        w_a = -r_a * (load_current - i_final);
        u_b = e_b + r_b * i_final;
        w_b = r_b * (load_current - i_final);
        tap.advance(u_a, w_a, u_b, w_b, tau, piece);
        area += (e_a - e_b) * piece - (r_a + r_b) * i_integral;
        flow += i_integral;

        // supply charge: through a high-side device or body diode, and the divider strings
        if (state_a == HIGH || (state_a == OFF && e_a > supply)) charge += i_integral;
        if (state_b == HIGH || (state_b == OFF && e_b > supply)) charge -= i_integral;
        if (state_a == HIGH) charge += (e_a * piece - r_a * i_integral) / div_r_total;
        if (state_b == HIGH) charge += (e_b * piece + r_b * i_integral) / div_r_total;

        load_current = stops ? 0.0 : i_final + (load_current - i_final) * decay;
        dt -= piece;
      end
    end
  endtask

  // Every input change closes the stretch before it, which ran on the inputs held until then.
  always @(drive_a, drive_b, strobe, p1, p2, vddh) begin : step
    real now;
    now = $realtime * 1e-9;
    run(now - last_time);
    last_time = now;
    state_a = drive_a;
    state_b = drive_b;
    supply = vddh;
    tap.set_p1(p1);
    if (p2_last && !p2) tap_end = tap_p - tap_n;
    p2_last = p2;
    if (strobe && now > period_start) begin
      vout = area / (now - period_start);
      vddh_current = charge / (now - period_start);
      load_mean = flow / (now - period_start);
      area = 0;
      charge = 0;
      flow = 0;
      period_start = now;
    end
  end
endmodule

// Real-number model of the adaptive window checker around the sequencer's own RTL.
`timescale 1ns / 1ps

module checker_model #(
  // RAILS AND TIME STEP
  parameter real AVDD = 3.3,                  // V, the corner's analog supply
  parameter real STEP_NS = 1.0,               // ns between updates of the analog states

  // DIVIDER (bench/model_divider.sp)
  parameter real DIV_CM_GAIN = 0.5,           // vcd - vref against vc at the pins
  parameter real DIV_CM_OFFSET = 0.0,         // V
  parameter real DIV_DIFF_GAIN = 0.4,         // v1d - v2d against vd at the pins
  parameter real DIV_DIFF_OFFSET = 0.0,       // V
  parameter real DIV_CM_TAU = 2.0975e-8,      // s, group delay from vc to vcd at 500 kHz
  parameter real DIV_DIFF_TAU = 1.799e-9,     // s, group delay from vd to v1d - v2d at 500 kHz

  // DDA (bench/model_dda.sp)
  // vw - vrep = sum of DDA_VW_Cn * x^n with x = vcd - vref, fitted over |x| <= DDA_X_RANGE
  parameter real DDA_VW_C0 = 9.3594e-4,       // V, output offset
  parameter real DDA_VW_C1 = 6.1193,          // gain
  parameter real DDA_VW_C2 = -0.08754,
  parameter real DDA_VW_C3 = 5.7247,
  parameter real DDA_VW_C4 = -1.5127,
  parameter real DDA_VW_C5 = 174.51,
  parameter real DDA_VW_C6 = -345.15,
  parameter real DDA_VW_C7 = 11910.0,
  parameter real DDA_VO_OFFSET = 0.0011433,   // V, vo - vrep at x = 0
  parameter real DDA_VO_GAIN = 8.1717,        // vo - vrep against x
  parameter real DDA_X_RANGE = 0.1,           // V
  parameter real DDA_VREP = 1.3119,           // V, vrep with the string's current at x = 0
  parameter real DDA_VREP_SLOPE = 0.052602,   // vrep against x, the string's current into the replica
  parameter real DDA_POLE_1 = 3.2641e6,       // Hz, dominant closed-loop pole
  parameter real DDA_POLE_2 = 6.1255e7,       // Hz
  parameter real DDA_SLEW_UP = 1.3447e7,      // V/s at vw
  parameter real DDA_SLEW_DOWN = 1.2533e7,    // V/s at vw

  // FDTA (bench/model_fdta.sp)
  // Stage A drives ia_p = Io_a + common and ia_n = -Io_a + common, stage B likewise.
  parameter real FDTA_GM_A = 4.0106e-5,       // S, Io_a against v1d - v2d
  parameter real FDTA_OFFSET_A = 0.0,         // A
  parameter real FDTA_COMMON_A = -1.8568e-8,  // A
  parameter real FDTA_GM_B = 4.0104e-5,       // S
  parameter real FDTA_OFFSET_B = 0.0,         // A
  parameter real FDTA_COMMON_B = -1.8199e-8,  // A
  parameter real FDTA_TAU = 1.8865e-8,        // s, group delay of Io at 500 kHz

  // RECTIFIER (bench/model_rectifier.sp)
  // vc0 - vc_hi = RECT_RV_HI * (RECT_I0_HI - 2 Id + sum of the currents its diodes pass)
  parameter real RECT_RV_HI = 10112.0,        // ohm, transresistance of the upper half
  parameter real RECT_I0_HI = 6.4599e-6,      // A, current in Rv with no input
  parameter real RECT_RV_LO = 9966.5,         // ohm
  parameter real RECT_I0_LO = 6.4313e-6,      // A
  parameter real RECT_STANDBY = 2.9742e-8,    // A, Id, each diode's standby current
  parameter real RECT_TAU_HI = 1.3103e-8,     // s, group delay at 500 kHz
  parameter real RECT_TAU_LO = 1.1186e-8,     // s

  // WINDOW (bench/model_window.sp)
  // Trips of vw - vrep at load-gate offsets delta = n * WIN_DELTA_STEP, delta = vc0 - vc_hi for
  // the upper inverter and vc_lo - vc0 for the lower one. k is not flat at the top of the
  // swing when slow and cold, so the points are kept and joined by a cubic.
  parameter real WIN_VREP = 1.3119,           // V, the replica's vrep with no string current
  parameter real WIN_DELTA_STEP = 0.025,      // V
  parameter real WIN_HI_TRIP_0 = 2.5e-5,      // V
  parameter real WIN_HI_TRIP_1 = 0.058375,
  parameter real WIN_HI_TRIP_2 = 0.11693,
  parameter real WIN_HI_TRIP_3 = 0.17563,
  parameter real WIN_HI_TRIP_4 = 0.23442,
  parameter real WIN_HI_TRIP_5 = 0.29342,
  parameter real WIN_HI_TRIP_6 = 0.35258,
  parameter real WIN_HI_TRIP_7 = 0.41182,
  parameter real WIN_HI_TRIP_8 = 0.47123,
  parameter real WIN_HI_TRIP_9 = 0.53063,
  parameter real WIN_HI_TRIP_10 = 0.58983,
  parameter real WIN_HI_TRIP_11 = 0.64807,
  parameter real WIN_HI_TRIP_12 = 0.70268,
  parameter real WIN_LO_TRIP_0 = 2.5e-5,      // V
  parameter real WIN_LO_TRIP_1 = -0.058175,
  parameter real WIN_LO_TRIP_2 = -0.11618,
  parameter real WIN_LO_TRIP_3 = -0.17388,
  parameter real WIN_LO_TRIP_4 = -0.23123,
  parameter real WIN_LO_TRIP_5 = -0.28818,
  parameter real WIN_LO_TRIP_6 = -0.34447,
  parameter real WIN_LO_TRIP_7 = -0.39992,
  parameter real WIN_LO_TRIP_8 = -0.45422,
  parameter real WIN_LO_TRIP_9 = -0.50682,
  parameter real WIN_LO_TRIP_10 = -0.55707,
  parameter real WIN_LO_TRIP_11 = -0.60437,
  parameter real WIN_LO_TRIP_12 = -0.64782,
  // Decision delays from vw crossing the trip to hi or lo at dvdd/2, with 100 mV of overdrive
  // at vw, at two load-gate offsets
  parameter real WIN_DELTA_NEAR = 0.05,       // V
  parameter real WIN_DELTA_FAR = 0.175,       // V
  parameter real WIN_HI_ASSERT_NEAR = 3.7889e-8,// s
  parameter real WIN_HI_ASSERT_FAR = 2.2644e-8,
  parameter real WIN_HI_RELEASE_NEAR = 3.2493e-8,
  parameter real WIN_HI_RELEASE_FAR = 2.363e-8,
  parameter real WIN_LO_ASSERT_NEAR = 4.544e-8,
  parameter real WIN_LO_ASSERT_FAR = 1.0051e-7,
  parameter real WIN_LO_RELEASE_NEAR = 6.4499e-8,
  parameter real WIN_LO_RELEASE_FAR = 1.424e-7,

  // RANGE ALARM (bench/range_trip.sp)
  // Trips of |vd| at the pins on its way out, each side, and the drop back to release
  parameter real RANGE_TRIP_POS = 0.925,      // V, vd > 0
  parameter real RANGE_TRIP_NEG = 0.925,      // V, vd < 0
  parameter real RANGE_HYST = 0.035,          // V
  parameter real RANGE_DELAY = 1.5e-7,        // s, from the crossing to range at dvdd/2

  // SELF-TEST (bench/selftest_block.sp)
  parameter real SELFTEST_VCD_UP = 0.2,       // V at vcd while test_up is high
  parameter real SELFTEST_VCD_DOWN = 0.2      // V at vcd, downward, while test_down is high
) (
  input  real  v1,
  input  real  v2,
  input  real  vref,
  input  logic en,
  input  logic clk,
  input  logic rst_n,
  input  logic test,
  output logic alarm_hi,
  output logic alarm_lo,
  output logic ready,
  output logic test_fail
);

  localparam real PI = 3.14159265358979;
  localparam real STEP = STEP_NS * 1.0e-9;

  // Share of the way to its target that each first-order lag covers in one step
  localparam real LAG_CM = 1.0 - $exp(-STEP / DIV_CM_TAU);
  localparam real LAG_DIFF = 1.0 - $exp(-STEP / DIV_DIFF_TAU);
  localparam real LAG_DDA_1 = 1.0 - $exp(-STEP * 2.0 * PI * DDA_POLE_1);
  localparam real LAG_DDA_2 = 1.0 - $exp(-STEP * 2.0 * PI * DDA_POLE_2);
  localparam real LAG_FDTA = 1.0 - $exp(-STEP / FDTA_TAU);
  localparam real LAG_HI = 1.0 - $exp(-STEP / RECT_TAU_HI);
  localparam real LAG_LO = 1.0 - $exp(-STEP / RECT_TAU_LO);

  logic pd_b;
  logic hi = 1'b0;
  logic lo = 1'b0;
  logic range = 1'b0;
  logic test_up, test_down;
  logic gated_hi, gated_lo;
  logic bad = 1'b0;

  // Analog states
  real vc, vd;                                 // at the pins
  real x = 0.0, u = 0.0;                       // vcd - vref, v1d - v2d
  real vw_pole = 0.0, vw_rel = 0.0;            // DDA poles, vw - vrep
  real vo_rel = 0.0, vrep = 0.0;              // vo - vrep for probes, vrep with the string current
  real io_a = 0.0, io_b = 0.0;                 // FDTA
  real delta_hi = 0.0, delta_lo = 0.0;         // rectifier: vc0 - vc_hi, vc_lo - vc0
  real trip_hi = 0.0, trip_lo = 0.0;           // window, vw - vrep at each trip
  real wait_hi = 0.0, wait_lo = 0.0;           // time for which a new decision has stood
  real wait_range = 0.0;
  real vd_seen = 0.0;                          // v1d - v2d referred back to the pins

  // SEQUENCER
  sequencer logic_part (
    .clk, .en, .rst_n, .test,
    .hi, .lo, .range,
    .pd_b, .ready,
    .alarm_hi(gated_hi),
    .alarm_lo(gated_lo),
    .test_up, .test_down, .test_fail
  );

  assign alarm_hi = bad ? 1'bx : gated_hi;
  assign alarm_lo = bad ? 1'bx : gated_lo;

  // INPUT CHECKS
  // Taken after the other processes of the time step, so that a bench's own assignments at
  // time zero are not read as unknown inputs.
  function automatic bit on_rail(input real level);
    return level >= 0.0 && level <= AVDD;     // false for a NaN too
  endfunction

  always begin
    #0;
    if (!(on_rail(v1) && on_rail(v2) && on_rail(vref)) || (^{en, clk, rst_n, test}) === 1'bx) begin
      if (!bad)
        $error("checker_model: bad input at %0.3f ns: v1 %g, v2 %g, vref %g V (rails 0 to %g V), %s",
               $realtime, v1, v2, vref, AVDD,
               $sformatf("en %b, clk %b, rst_n %b, test %b", en, clk, rst_n, test));
      bad = 1'b1;
    end else begin
      bad = 1'b0;
    end
    @(v1 or v2 or vref or en or clk or rst_n or test);
  end

  // HELPERS
  function automatic real limit(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // Current that a pre-biased class-AB diode passes on to its mirror when the link carries i
  // toward it: i/2 + sqrt(i^2/4 + Id^2), which tends to i for i >> Id and to Id at i = 0
  function automatic real passed(input real i);
    return i / 2.0 + $sqrt(i * i / 4.0 + RECT_STANDBY * RECT_STANDBY);
  endfunction

  // Linear between the near and far load-gate offsets, held beyond them
  function automatic real delay(input real delta, input real near, input real far);
    real share;
    share = limit((delta - WIN_DELTA_NEAR) / (WIN_DELTA_FAR - WIN_DELTA_NEAR), 0.0, 1.0);
    return near + share * (far - near);
  endfunction

  // Static curve of the DDA, vw - vrep against x, and its slope
  function automatic real dda_curve(input real at);
    return DDA_VW_C0 + at * (DDA_VW_C1 + at * (DDA_VW_C2 + at * (DDA_VW_C3 + at * (DDA_VW_C4
           + at * (DDA_VW_C5 + at * (DDA_VW_C6 + at * DDA_VW_C7))))));
  endfunction

  function automatic real dda_slope(input real at);
    return DDA_VW_C1 + at * (2.0 * DDA_VW_C2 + at * (3.0 * DDA_VW_C3 + at * (4.0 * DDA_VW_C4
           + at * (5.0 * DDA_VW_C5 + at * (6.0 * DDA_VW_C6 + at * 7.0 * DDA_VW_C7)))));
  endfunction

  // Trip table of either inverter, and a Catmull-Rom cubic through it. Offsets beyond the
  // table are held at its ends.
  localparam int LAST = 12;

  function automatic real trip_point(input bit upper, input int index);
    case (index)
      0:  return upper ? WIN_HI_TRIP_0 : WIN_LO_TRIP_0;
      1:  return upper ? WIN_HI_TRIP_1 : WIN_LO_TRIP_1;
      2:  return upper ? WIN_HI_TRIP_2 : WIN_LO_TRIP_2;
      3:  return upper ? WIN_HI_TRIP_3 : WIN_LO_TRIP_3;
      4:  return upper ? WIN_HI_TRIP_4 : WIN_LO_TRIP_4;
      5:  return upper ? WIN_HI_TRIP_5 : WIN_LO_TRIP_5;
      6:  return upper ? WIN_HI_TRIP_6 : WIN_LO_TRIP_6;
      7:  return upper ? WIN_HI_TRIP_7 : WIN_LO_TRIP_7;
      8:  return upper ? WIN_HI_TRIP_8 : WIN_LO_TRIP_8;
      9:  return upper ? WIN_HI_TRIP_9 : WIN_LO_TRIP_9;
      10: return upper ? WIN_HI_TRIP_10 : WIN_LO_TRIP_10;
      11: return upper ? WIN_HI_TRIP_11 : WIN_LO_TRIP_11;
      default: return upper ? WIN_HI_TRIP_12 : WIN_LO_TRIP_12;
    endcase
  endfunction

  function automatic real trip(input bit upper, input real delta);
    real position, t, p0, p1, p2, p3;
    int index;
    position = limit(delta / WIN_DELTA_STEP, 0.0, LAST);
    index = position >= LAST ? LAST - 1 : $rtoi(position);
    t = position - index;
    p1 = trip_point(upper, index);
    p2 = trip_point(upper, index + 1);
    p0 = index > 0 ? trip_point(upper, index - 1) : 2.0 * p1 - p2;
    p3 = index < LAST - 1 ? trip_point(upper, index + 2) : 2.0 * p2 - p1;
    return p1 + 0.5 * t * (p2 - p0 + t * (2.0 * p0 - 5.0 * p1 + 4.0 * p2 - p3
           + t * (3.0 * (p1 - p2) + p3 - p0)));
  endfunction

  // ANALOG PATH
  real x_held, vw_target, step_limit, target_hi, target_lo, vw_at_trip, pushed;
  bit decide_hi, decide_lo, decide_range;

  always #(STEP_NS) begin
    if (pd_b !== 1'b1) begin
      // Power-down: every state back to rest and every decision low
      x = 0.0; u = 0.0; vw_pole = 0.0; vw_rel = 0.0; io_a = 0.0; io_b = 0.0;
      delta_hi = 0.0; delta_lo = 0.0; wait_hi = 0.0; wait_lo = 0.0; wait_range = 0.0;
      vd_seen = 0.0;
      hi = 1'b0; lo = 1'b0; range = 1'b0;
    end else if (!bad) begin
      // DIVIDER
      // The self-test's current into vcd settles through the same lag as the common mode.
      vc = (v1 + v2) / 2.0 - vref;
      vd = v1 - v2;
      pushed = (test_up === 1'b1 ? SELFTEST_VCD_UP : 0.0) - (test_down === 1'b1 ? SELFTEST_VCD_DOWN : 0.0);
      x += (DIV_CM_GAIN * vc + DIV_CM_OFFSET + pushed - x) * LAG_CM;
      u += (DIV_DIFF_GAIN * vd + DIV_DIFF_OFFSET - u) * LAG_DIFF;

      // DDA
      // Beyond its fitted range the static curve goes on along its end slope. The dominant
      // pole's state is slew-limited, and the second pole follows it.
      x_held = limit(x, -DDA_X_RANGE, DDA_X_RANGE);
      vw_target = dda_curve(x_held) + dda_slope(x_held) * (x - x_held);
      step_limit = (vw_target - vw_pole) * LAG_DDA_1;
      vw_pole += limit(step_limit, -DDA_SLEW_DOWN * STEP, DDA_SLEW_UP * STEP);
      vw_rel += (vw_pole - vw_rel) * LAG_DDA_2;
      vo_rel = DDA_VO_OFFSET + DDA_VO_GAIN * (vw_rel - DDA_VW_C0) / DDA_VW_C1;
      vrep = DDA_VREP + DDA_VREP_SLOPE * (vw_rel - DDA_VW_C0) / DDA_VW_C1;

      // FDTA
      io_a += (FDTA_GM_A * u + FDTA_OFFSET_A - io_a) * LAG_FDTA;
      io_b += (FDTA_GM_B * u + FDTA_OFFSET_B - io_b) * LAG_FDTA;

      // RECTIFIER
      // Stage A's diodes pass positive link current into the upper mirror, stage B's pass
      // negative link current into the lower one.
      target_hi = RECT_RV_HI * (RECT_I0_HI - 2.0 * RECT_STANDBY
             + passed(io_a + FDTA_COMMON_A) + passed(-io_a + FDTA_COMMON_A));
      target_lo = RECT_RV_LO * (RECT_I0_LO - 2.0 * RECT_STANDBY
             + passed(-(io_b + FDTA_COMMON_B)) + passed(-(-io_b + FDTA_COMMON_B)));
      delta_hi += (target_hi - delta_hi) * LAG_HI;
      delta_lo += (target_lo - delta_lo) * LAG_LO;

      // WINDOW
      // Trips are taken against the replica alone, so the string's shift of vrep counts
      // toward vw.
      trip_hi = trip(1'b1, delta_hi);
      trip_lo = trip(1'b0, delta_lo);
      vw_at_trip = vrep - WIN_VREP + vw_rel;
      decide_hi = vw_at_trip > trip_hi;
      decide_lo = vw_at_trip < trip_lo;

      // Each output follows its decision once the decision has stood for the delay.
      if (decide_hi == hi) begin
        wait_hi = 0.0;
      end else begin
        wait_hi += STEP;
        if (wait_hi >= (decide_hi ? delay(delta_hi, WIN_HI_ASSERT_NEAR, WIN_HI_ASSERT_FAR)
                                  : delay(delta_hi, WIN_HI_RELEASE_NEAR, WIN_HI_RELEASE_FAR))) begin
          hi = decide_hi;
          wait_hi = 0.0;
        end
      end
      if (decide_lo == lo) begin
        wait_lo = 0.0;
      end else begin
        wait_lo += STEP;
        if (wait_lo >= (decide_lo ? delay(delta_lo, WIN_LO_ASSERT_NEAR, WIN_LO_ASSERT_FAR)
                                  : delay(delta_lo, WIN_LO_RELEASE_NEAR, WIN_LO_RELEASE_FAR))) begin
          lo = decide_lo;
          wait_lo = 0.0;
        end
      end

      // RANGE
      // The comparator reads the FDTA's input, so the difference is taken after the divider's
      // lag and referred back to the pins. A standing alarm holds until |vd| has dropped by the
      // hysteresis.
      vd_seen = (u - DIV_DIFF_OFFSET) / DIV_DIFF_GAIN;
      if (range)
        decide_range = vd_seen > RANGE_TRIP_POS - RANGE_HYST || vd_seen < -(RANGE_TRIP_NEG - RANGE_HYST);
      else
        decide_range = vd_seen > RANGE_TRIP_POS || vd_seen < -RANGE_TRIP_NEG;
      if (decide_range == range) begin
        wait_range = 0.0;
      end else begin
        wait_range += STEP;
        if (wait_range >= RANGE_DELAY) begin
          range = decide_range;
          wait_range = 0.0;
        end
      end
    end
  end

endmodule

// Real-number model of the oscillator macro for chip simulations. The frequency
// comes from L and the band code's large-signal capacitance, and the amplitude is
// each code's fitted swing, scaled down with a reference below nominal. After PD
// falls, settled rises once the mirror gates have charged and the envelope has
// grown from the noise floor, and the clock runs while the macro is awake. The
// phase noise is the power sum of the Leeson, tail and supply estimates at 1 MHz.

`timescale 1ns / 1fs

module vco_model #(
    // corner
    parameter real TempC        = 27.0,
    parameter real VddNominal   = 1.2,
    parameter real IrefNominal  = 100.0e-6,

    // tank: small-signal capacitance from .ac, shift under full swing from transients
    parameter real InductanceH  = 2.0e-9,
    parameter real CapCode0F    = 505.0e-15,
    parameter real CapStepF     = 17.0e-15,
    parameter real CapSwingF    = 10.0e-15,
    parameter real CapSwingStepF = 2.0e-15,

    // tank loss, noise factor and pair conductance from .ac and .noise
    parameter real LossCode0S   = 2.0e-3,
    parameter real LossStepS    = -0.05e-3,
    parameter real NoiseCode0   = 4.0,
    parameter real NoiseStep    = 0.0,
    parameter real PairS        = 8.0e-3,

    // bias and supply
    parameter real AmplitudeCode0V = 0.9,
    parameter real AmplitudeStepV = 0.0,
    parameter real IddPerIref   = 67.0,
    parameter real IddOffA      = 10.0e-9,
    parameter real PushingHzPerV = 30.0e6,
    parameter real PushingStepHzPerV = 0.0,
    parameter real ChargeS      = 45.0e-9,

    // tail noise at twice the carrier, as a noise factor beside the tank's
    parameter real TailFactorCode0 = 0.0,
    parameter real TailFactorStep = 0.0,

    // tail noise turned into FM, carrier shift per tail current at codes 0, 4 and 7
    parameter real TailHzPerA0  = 150.0e9,
    parameter real TailHzPerA4  = 150.0e9,
    parameter real TailHzPerA7  = 150.0e9,
    parameter real TailNoiseA   = 10.0e-12,

    // supply noise at the offset
    parameter real SupplyNoiseV = 20.0e-9
) (
    input  logic       pd,
    input  logic [2:0] code,
    input  real        vdd,
    input  real        iref,
    output real        freq_hz,
    output real        amplitude_v,
    output real        idd_a,
    output real        pn_1m_dbc,
    output real        pn_total_1m_dbc,
    output logic       settled,
    output logic       clk_out
);

  localparam real Pi        = 3.141592653589793;
  localparam real Boltzmann = 1.380649e-23;
  localparam real OffsetHz  = 1.0e6;

  real capacitance;
  real loss;
  real pushing;
  real awake_v;
  real leeson_unit;
  real signal_power;
  real loaded_q;
  real leeson_tank;
  real leeson_tail;
  real tail_slope;
  real tail_fm;
  real supply_fm;
  real noise_floor;
  real wake_s;

  // tank
  always_comb begin
    capacitance = CapCode0F - code * CapStepF + CapSwingF + code * CapSwingStepF;
    loss        = LossCode0S + code * LossStepS;
    pushing     = PushingHzPerV + code * PushingStepHzPerV;
    freq_hz     = 1.0 / (2.0 * Pi * $sqrt(InductanceH * capacitance)) + pushing * (vdd - VddNominal);
    loaded_q    = 2.0 * Pi * freq_hz * capacitance / loss;
  end

  // amplitude and supply current
  always_comb begin
    awake_v = AmplitudeCode0V + code * AmplitudeStepV;
    if (iref < IrefNominal) awake_v = awake_v * iref / IrefNominal;
    amplitude_v = pd ? 0.0 : awake_v;
    idd_a = pd ? IddOffA : IddPerIref * iref;
  end

  // Leeson at 1 MHz with the tank's F and the tail's 2 f0 term as two noise factors, and the
  // tail's and the supply's FM added as uncorrelated noise
  always_comb begin
    signal_power = (awake_v > 0.0) ? awake_v ** 2 * loss / 2.0 : 1.0e-30;
    leeson_unit  = 2.0 * Boltzmann * (TempC + 273.15) / signal_power
                 * (1.0 + (freq_hz / (2.0 * loaded_q * OffsetHz)) ** 2);
    leeson_tank  = (NoiseCode0 + code * NoiseStep) * leeson_unit;
    leeson_tail  = (TailFactorCode0 + code * TailFactorStep) * leeson_unit;
    if (code <= 4)
      tail_slope = TailHzPerA0 + (TailHzPerA4 - TailHzPerA0) * code / 4.0;
    else
      tail_slope = TailHzPerA4 + (TailHzPerA7 - TailHzPerA4) * (code - 4) / 3.0;
    tail_fm         = (tail_slope * TailNoiseA / ($sqrt(2.0) * OffsetHz)) ** 2;
    supply_fm       = (pushing * SupplyNoiseV / ($sqrt(2.0) * OffsetHz)) ** 2;
    pn_1m_dbc       = 10.0 * $log10(leeson_tank + leeson_tail);
    pn_total_1m_dbc = 10.0 * $log10(leeson_tank + leeson_tail + tail_fm + supply_fm);
  end

  // The envelope grows from the tank's thermal floor sqrt(kT/C) at (G_pair - G_tank) / 2C
  // once the gates have charged, and is within 10% of its final value after
  // ln(0.9 V / V_floor) time constants.
  always_comb begin
    noise_floor = $sqrt(Boltzmann * (TempC + 273.15) / capacitance);
    if (PairS > loss && awake_v > noise_floor && iref > 0.0)
      wake_s = ChargeS * IrefNominal / iref + 2.0 * capacitance / (PairS - loss) * $ln(0.9 * awake_v / noise_floor);
    else
      wake_s = 1.0;
  end

  // settled flag, restarted by every rise of PD
  initial settled = 1'b0;
  always begin
    wait (!pd);
    fork : wake_up
      begin
        // let the equations settle first when PD is low from time zero
        #0;
        #(wake_s * 1.0e9);
        settled = 1'b1;
      end
      begin
        wait (pd);
      end
    join_any
    disable wake_up;
    wait (pd);
    settled = 1'b0;
  end

  // clock for chip simulations
  initial clk_out = 1'b0;
  always begin
    if (pd || freq_hz <= 0.0) begin
      clk_out = 1'b0;
      @(pd or freq_hz);
    end else begin
      #(0.5e9 / freq_hz);
      clk_out = ~clk_out;
    end
  end

endmodule

// Real-number model of the oscillator macro for chip simulations. The tank sets
// the frequency from L and the band code's capacitance, with the large-signal
// shift of the off units added, and the amplitude follows the tail current
// into the loaded tank until the supply headroom limits it. After PD falls the
// settled flag rises once the mirror gates have charged and the envelope has
// grown from the noise floor, and the clock toggles at the modelled frequency
// while the macro is awake. The phase noise is a Leeson estimate, with the
// tail's FM term added beside it.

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
    parameter real TailPerIref  = 30.0,
    parameter real SwingLimitV  = 1.0,
    parameter real IddPerIref   = 67.0,
    parameter real IddOffA      = 10.0e-9,
    parameter real PushingHzPerV = 30.0e6,
    parameter real ChargeS      = 45.0e-9,
    parameter real NoiseFloorV  = 100.0e-6,

    // tail noise turned into FM
    parameter real TailHzPerA   = 150.0e9,
    parameter real TailNoiseA   = 10.0e-12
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
  real tail;
  real awake_v;
  real noise_factor;
  real signal_power;
  real loaded_q;
  real leeson;
  real tail_fm;
  real wake_s;

  // tank
  always @* begin
    capacitance = CapCode0F - code * CapStepF + CapSwingF + code * CapSwingStepF;
    loss        = LossCode0S + code * LossStepS;
    freq_hz     = 1.0 / (2.0 * Pi * $sqrt(InductanceH * capacitance))
                + PushingHzPerV * (vdd - VddNominal);
    loaded_q    = 2.0 * Pi * freq_hz * capacitance / loss;
  end

  // amplitude and supply current
  always @* begin
    tail = TailPerIref * iref;
    awake_v = (2.0 / Pi) * tail / loss;
    if (awake_v > SwingLimitV) awake_v = SwingLimitV;
    amplitude_v = pd ? 0.0 : awake_v;
    idd_a = pd ? IddOffA : IddPerIref * iref;
  end

  // Leeson at 1 MHz, and the tail's FM term added as uncorrelated noise
  always @* begin
    noise_factor    = NoiseCode0 + code * NoiseStep;
    signal_power    = (awake_v > 0.0) ? awake_v ** 2 * loss / 2.0 : 1.0e-30;
    leeson          = 2.0 * noise_factor * Boltzmann * (TempC + 273.15) / signal_power
                    * (1.0 + (freq_hz / (2.0 * loaded_q * OffsetHz)) ** 2);
    pn_1m_dbc       = 10.0 * $log10(leeson);
    tail_fm         = (TailHzPerA * TailNoiseA / ($sqrt(2.0) * OffsetHz)) ** 2;
    pn_total_1m_dbc = 10.0 * $log10(leeson + tail_fm);
  end

  // The envelope grows at (G_pair - G_tank) / 2C once the gates have charged, and
  // is within 10% of its final value at ln(0.9 V / V_floor) time constants.
  always @* begin
    if (PairS > loss && awake_v > NoiseFloorV && iref > 0.0)
      wake_s = ChargeS * IrefNominal / iref + 2.0 * capacitance / (PairS - loss) * $ln(0.9 * awake_v / NoiseFloorV);
    else
      wake_s = 1.0;
  end

  // settled flag, restarted by every rise of PD
  initial settled = 1'b0;
  always begin
    wait (!pd);
    fork : wake_up
      begin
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
      wait (!pd);
    end else begin
      #(0.5e9 / freq_hz);
      clk_out = ~clk_out;
    end
  end

endmodule

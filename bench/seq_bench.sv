// Self-checking bench of the wake-up sequencer around the oscillator model

`timescale 1ns / 1ps

module seq_bench;

  localparam real ClockPeriod = 25.0;
  localparam int SyncCycles = 2;
  localparam int FastCycles = 6;
  localparam int ReadyCycles = 13;
  localparam int TimeoutCycles = 40;
  localparam int WatchdogCycles = 2000;

  // release phases after a clock edge, in ns
  real phases[] = '{2.0, 7.0, 12.5, 18.0, 23.0};

  logic clk = 1'b0;
  logic pd;
  logic fast;
  logic ready;

  logic [2:0] code;
  real vdd;
  real iref;
  real freq_hz;
  real amplitude_v;
  real idd_a;
  real pn_1m_dbc;
  real pn_total_1m_dbc;
  logic settled;
  logic clk_out;

  int failures = 0;
  int clock_edges = 0;
  int releases = 0;
  int completed = 0;

  // state of the release under check
  bit open = 1'b0;
  int edges;
  bit fast_done;
  bit ready_done;
  int fast_fell;
  int ready_rose;
  real fell_phase;
  realtime edge_at;
  realtime fell_at;
  realtime settled_at = -1.0;
  bit power_down_flagged;

  always #(ClockPeriod / 2.0) clk = ~clk;

  wake_seq sequencer (
      .clk  (clk),
      .pd   (pd),
      .fast (fast),
      .ready(ready)
  );

  vco_model model (
      .pd             (pd),
      .code           (code),
      .vdd            (vdd),
      .iref           (iref),
      .freq_hz        (freq_hz),
      .amplitude_v    (amplitude_v),
      .idd_a          (idd_a),
      .pn_1m_dbc      (pn_1m_dbc),
      .pn_total_1m_dbc(pn_total_1m_dbc),
      .settled        (settled),
      .clk_out        (clk_out)
  );

  // reporting
  function automatic void fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endfunction

  function automatic string release_name();
    return $sformatf("release %0d (PD fell %0.1f ns after a clock edge)", releases, fell_phase);
  endfunction

  function automatic void check_event(input string signal, input string past, input string verb,
                                      input bit done, input int seen, input int expected);
    int after;
    after = edges - SyncCycles;
    if (done && seen != expected)
      fail($sformatf("%s: %s %s at cycle %0d after the synchronised release, expected cycle %0d",
                     release_name(), signal, past, seen, expected));
    else if (!done && after >= expected)
      fail($sformatf("%s: %s did not %s by cycle %0d after the synchronised release, expected at cycle %0d",
                     release_name(), signal, verb, after, expected));
  endfunction

  function automatic void close_release();
    if (!open) return;
    check_event("FAST", "fell", "fall", fast_done, fast_fell, FastCycles);
    check_event("READY", "rose", "rise", ready_done, ready_rose, ReadyCycles);
    if (ready_done) completed++;
    open = 1'b0;
  endfunction

  // clock edges since PD fell
  always @(posedge clk) begin
    edge_at = $realtime;
    clock_edges++;
    if (pd === 1'b0) edges++;
  end

  always @(posedge settled) settled_at = $realtime;

  // release
  always @(negedge pd) begin
    if (pd === 1'b0) begin
      close_release();
      releases++;
      open = 1'b1;
      edges = 0;
      fast_done = 1'b0;
      ready_done = 1'b0;
      fell_at = $realtime;
      fell_phase = $realtime - edge_at;
      if (fast !== 1'b1 || ready !== 1'b0)
        fail($sformatf("%s: FAST is %b and READY is %b as PD falls, expected 1 and 0", release_name(),
                       fast, ready));
    end
  end

  // PD acts at once, without a clock edge
  always @(posedge pd) begin
    close_release();
    power_down_flagged = 1'b0;
    #0.1;
    if (fast !== 1'b1 || ready !== 1'b0)
      fail($sformatf("0.1 ns after PD rose FAST is %b and READY is %b, expected 1 and 0", fast, ready));
    if (settled !== 1'b0)
      fail("0.1 ns after PD rose the model's settled flag is still high");
  end

  // power-down, sampled after every clock edge
  always @(posedge clk) begin
    #1.0;
    if (pd === 1'b1 && !power_down_flagged && (fast !== 1'b1 || ready !== 1'b0)) begin
      power_down_flagged = 1'b1;
      fail($sformatf("in power-down FAST is %b and READY is %b after a clock edge, expected 1 and 0",
                     fast, ready));
    end
  end

  // Every change of FAST or READY while PD is low must be the one expected step and must land on
  // a clock edge. The step is recorded here and its cycle is judged when the release closes.
  always @(fast) begin
    if (pd === 1'b1) begin
      if (fast !== 1'b1) fail($sformatf("FAST went to %b in power-down", fast));
    end else if (open) begin
      if (fast === 1'b0 && !fast_done && $realtime == edge_at) begin
        fast_done = 1'b1;
        fast_fell = edges - SyncCycles;
      end else begin
        fail($sformatf("%s: FAST went to %b %0s cycle %0d after the synchronised release", release_name(),
                       fast, $realtime == edge_at ? "at" : "between clock edges in", edges - SyncCycles));
      end
    end
  end

  always @(ready) begin
    if (pd === 1'b1) begin
      if (ready !== 1'b0) fail($sformatf("READY went to %b in power-down", ready));
    end else if (open) begin
      if (ready === 1'b1 && !ready_done && $realtime == edge_at) begin
        ready_done = 1'b1;
        ready_rose = edges - SyncCycles;
        if (settled !== 1'b1 || settled_at < fell_at)
          fail($sformatf("%s: READY rose before the model's settled flag rose", release_name()));
      end else begin
        fail($sformatf("%s: READY went to %b %0s cycle %0d after the synchronised release", release_name(),
                       ready, $realtime == edge_at ? "at" : "between clock edges in", edges - SyncCycles));
      end
    end
  end

  // stimulus
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic at_phase(input real phase);
    @(posedge clk);
    #(phase);
  endtask

  task automatic wait_ready();
    for (int count = 0; count < TimeoutCycles && ready !== 1'b1; count++) @(posedge clk);
  endtask

  task automatic power_down(input real phase, input int length);
    at_phase(phase);
    pd = 1'b1;
    cycles(length);
  endtask

  task automatic release_at(input real phase);
    at_phase(phase);
    pd = 1'b0;
  endtask

  // The pulse must hold no rising clock edge, otherwise it does not test the asynchronous reset.
  task automatic pd_pulse(input real phase, input real width);
    int start;
    at_phase(phase);
    start = clock_edges;
    pd = 1'b1;
    #(width);
    pd = 1'b0;
    if (clock_edges != start) fail("bench: a rising clock edge fell inside the PD pulse");
  endtask

  function automatic void finish();
    close_release();
    $display("%0d releases checked, %0d of them up to READY", releases, completed);
    $display("failures = %0d", failures);
    $finish;
  endfunction

  // Icarus runs always @* only after a first event, so the model's static inputs are
  // applied after time zero to start its combinational blocks.
  initial begin
    #0.5;
    code = 3'd4;
    vdd  = 1.2;
    iref = 100.0e-6;
    pd   = 1'b1;

    // power-up
    cycles(4);
    release_at(5.0);
    wait_ready();
    cycles(3);

    // short pulse once READY is high
    pd_pulse(8.0, 10.0);
    wait_ready();
    cycles(3);

    // short pulse and a longer PD during the fast charge
    power_down(10.0, 3);
    release_at(20.0);
    cycles(3);
    pd_pulse(12.0, 10.0);
    cycles(5);
    power_down(3.0, 3);
    release_at(16.0);
    wait_ready();
    cycles(3);

    // releases across the clock period
    foreach (phases[index]) begin
      power_down(10.0, 3);
      release_at(phases[index]);
      wait_ready();
      cycles(2);
    end

    cycles(2);
    finish();
  end

  initial begin
    repeat (WatchdogCycles) @(posedge clk);
    fail($sformatf("bench did not finish within %0d clock cycles", WatchdogCycles));
    finish();
  end

endmodule

`timescale 1ns/1ps

// Self-checking testbench of the ToT counter and hit latch
module wrc_tot_counter_tb;

  localparam real Period = 25.0;

  // Discriminator model, from the channel budget
  localparam real ThresholdCharge = 500.0;
  localparam real KneeNs          = 13.0;
  localparam real ChargePerCountLow  = 172.0;
  localparam real ChargePerCountHigh = 860.0;

  logic       clk;
  logic       rst_n;
  logic       clear;
  logic       range_select;
  logic       enable;
  logic       dout;
  logic [5:0] tot;
  logic       hit;
  logic       settle;

  int failures        = 0;
  int unknown_outputs = 0;
  bit watch_unknowns  = 1'b0;
  bit hit_forbidden   = 1'b0;
  bit early_hit_seen  = 1'b0;
  int seed            = 7;
  int blanking_seed   = 11;

  // Timer lengths as built, so that the cases follow the RTL defaults
  int settle_cycles = dut.SettleCycles;
  int blank_cycles  = dut.BlankCycles;
  int range_settle_cycles = dut.RangeSettleCycles;
  int range_blank_cycles  = dut.RangeBlankCycles;

  wrc_tot_counter dut (
    .CLK    (clk),
    .RST_N  (rst_n),
    .CLEAR  (clear),
    .RANGE  (range_select),
    .EN     (enable),
    .DOUT   (dout),
    .TOT    (tot),
    .HIT    (hit),
    .SETTLE (settle)
  );

  // Clock, rising edges at multiples of 25 ns
  initial begin
    clk = 1'bx;
    #(Period / 2.0);
    clk = 1'b0;
    forever #(Period / 2.0) clk = ~clk;
  end

  // Output monitors
  // The reduction XOR is X for any X or Z bit. Icarus gets $isunknown wrong
  // on a concatenation.
  always @(negedge clk)
    if (watch_unknowns && (^{tot, hit, settle}) === 1'bx) begin
      unknown_outputs++;
      $display("FAIL unknown output at %0.3f ns (HIT = %b, TOT = %b, SETTLE = %b)",
               $realtime, hit, tot, settle);
    end

  always @(negedge clk)
    if (hit_forbidden && hit !== 1'b0 && !early_hit_seen) begin
      early_hit_seen = 1'b1;
      fail("HIT asserted while it must stay low");
    end

  // A latched code, or no hit at all, must stay put while EN is low and
  // through blanking
  bit         hold_watch  = 1'b0;
  bit         hold_broken = 1'b0;
  logic       held_hit;
  logic [5:0] held_tot;

  always @(negedge clk)
    if (hold_watch && !hold_broken && (hit !== held_hit || tot !== held_tot)) begin
      hold_broken = 1'b1;
      fail($sformatf("output moved from HIT = %b, TOT = %0d while it must hold", held_hit, held_tot));
    end

  // SETTLE edges
  int  settle_edges = 0;
  real settle_rose  = 0.0;
  real settle_fell  = 0.0;

  always @(settle) begin
    settle_edges++;
    if (settle === 1'b1) settle_rose = $realtime;
    if (settle === 1'b0) settle_fell = $realtime;
  end

  // Skewed copy of DOUT
  // A transport delay (non-blocking with an intra-assignment delay) keeps
  // pulses shorter than the skew instead of swallowing them.
  real  skew = 0.0;
  logic dout_late;
  always @(dout) dout_late <= #(skew) dout;

  // Helpers
  function automatic void fail(input string message);
    failures++;
    $display("FAIL %s (t = %0.3f ns, HIT = %b, TOT = %0d)", message, $realtime, hit, tot);
  endfunction

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic at_phase(input real phase);
    @(posedge clk);
    #(phase);
  endtask

  task automatic pulse(input real width);
    dout = 1'b1;
    #(width);
    dout = 1'b0;
  endtask

  task automatic clear_channel;
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    wait_cycles(4);
  endtask

  task automatic expect_hit(input string label, input int low, input int high);
    if (hit !== 1'b1 || (^tot) === 1'bx || tot < low || tot > high)
      fail($sformatf("%s: expected HIT with TOT %0d to %0d", label, low, high));
  endtask

  task automatic expect_idle(input string label);
    if (hit !== 1'b0 || tot !== 6'd0)
      fail($sformatf("%s: expected no HIT and TOT 0", label));
  endtask

  // A hit may be missed but never latched with a short count
  task automatic expect_full_or_idle(input string label, input int full);
    if (hit === 1'b1) begin
      if ((^tot) === 1'bx || tot < full - 1)
        fail($sformatf("%s: short count latched (full count %0d)", label, full));
    end else if (hit !== 1'b0 || tot !== 6'd0) begin
      fail($sformatf("%s: expected no HIT and TOT 0, or a full count", label));
    end
  endtask

  task automatic watch_for_early_hit;
    early_hit_seen = 1'b0;
    hit_forbidden  = 1'b1;
  endtask

  task automatic hold_outputs;
    held_hit    = hit;
    held_tot    = tot;
    hold_broken = 1'b0;
    hold_watch  = 1'b1;
  endtask

  // The catch opens by CLK edge BlankCycles + 1 after the edge that started
  // blanking
  task automatic wait_for_blanking_end;
    wait_cycles(blank_cycles + 2);
  endtask

  task automatic set_range(input logic value);
    if (range_select !== value) begin
      range_select = value;
      wait_for_blanking_end();
    end
  endtask

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($urandom(blanking_seed) % 100001) / 100000.0;
  endfunction

  // Code within one count of the pulse width in clock periods
  function automatic int code_low(input real width);
    real counts = width / Period - 1.0;
    if (counts < 0.0) return 0;
    return (counts > 63.0) ? 63 : int'($ceil(counts));
  endfunction

  function automatic int code_high(input real width);
    real counts = width / Period + 1.0;
    return (counts > 63.0) ? 63 : int'($floor(counts));
  endfunction

  function automatic real tot_width(input real charge, input logic high_range);
    real per_count = high_range ? ChargePerCountHigh : ChargePerCountLow;
    if (charge <= ThresholdCharge) return 0.0;
    return KneeNs + (charge - ThresholdCharge) / per_count * Period;
  endfunction

  // Measure a pulse of the given width and check its code
  task automatic check_width(input string label, input real phase, input real width);
    clear_channel();
    at_phase(phase);
    pulse(width);
    wait_cycles(10);
    expect_hit($sformatf("%s, %0.2f ns at phase %0.3f ns", label, width, phase),
               code_low(width), code_high(width));
  endtask

  // Cases
  task automatic reset_from_unknown;
    #3;
    rst_n = 1'b0;
    watch_unknowns = 1'b1;
    wait_cycles(2);
    @(negedge clk);

    enable       = 1'b1;
    clear        = 1'b0;
    range_select = 1'b0;
    dout         = 1'b0;
    wait_cycles(2);
    #3;
    rst_n = 1'b1;
    wait_cycles(20);
    expect_idle("reset from unknown");
    if (settle !== 1'b1)
      fail("SETTLE low 20 cycles after reset");
    wait_for_blanking_end();
  endtask

  // Release during a 60-cycle pulse: no code for that pulse, and the next one
  // counts. A reset blanks the pulse wherever it falls.
  task automatic check_after_release(input string what, input int cycle, input bit blanks);
    wait_cycles(12);
    if (cycle >= 4)
      expect_idle($sformatf("%s at cycle %0d of a 60-cycle pulse", what, cycle - 3));
    else if (blanks)
      expect_idle($sformatf("%s %0d cycles before a 60-cycle pulse", what, 3 - cycle));
    else
      expect_full_or_idle($sformatf("%s %0d cycles before a 60-cycle pulse", what, 3 - cycle), 60);

    if (blanks) wait_for_blanking_end();
    if (hit === 1'b0) begin
      at_phase(9.0);
      pulse(10 * Period);
      wait_cycles(10);
      expect_hit($sformatf("pulse after %s at cycle %0d", what, cycle - 3), 9, 11);
    end
  endtask

  task automatic clear_during_long_pulse;
    int cycle;
    for (cycle = 1; cycle <= 63; cycle++) begin
      clear_channel();
      @(posedge clk);
      fork
        begin
          #(3 * Period + 7.0);
          pulse(60 * Period);
        end
        begin
          repeat (cycle) @(negedge clk);
          clear = 1'b1;
          @(negedge clk);
          clear = 1'b0;
        end
      join
      check_after_release("CLEAR", cycle, 1'b0);
    end
  endtask

  task automatic reset_during_long_pulse;
    int cycle;
    for (cycle = 1; cycle <= 63; cycle++) begin
      @(negedge clk);
      rst_n = 1'b0;
      wait_cycles(2);
      @(posedge clk);
      fork
        begin
          #(3 * Period + 7.0);
          pulse(60 * Period);
        end
        begin
          repeat (cycle) @(negedge clk);
          #4.0;
          rst_n = 1'b1;
        end
      join
      check_after_release("reset release", cycle, 1'b1);
    end
  endtask

  task automatic short_pulses;
    int step;
    real width;
    for (width = 2.0; width <= 24.0; width += 2.0)
      for (step = 0; step < 100; step++) begin
        clear_channel();
        at_phase(0.125 + 0.25 * step);
        pulse(width);
        wait_cycles(10);
        expect_hit($sformatf("short pulse of %0.0f ns at phase %0.3f ns", width, 0.125 + 0.25 * step), 0, 1);
      end
  endtask

  task automatic saturation;
    clear_channel();
    watch_for_early_hit();
    at_phase(11.0);
    pulse(80 * Period);
    hit_forbidden = 1'b0;
    wait_cycles(10);
    expect_hit("80-cycle pulse", 63, 63);
  endtask

  task automatic pulse_while_hit;
    logic [5:0] held;
    clear_channel();
    at_phase(5.0);
    pulse(10 * Period);
    wait_cycles(10);
    expect_hit("first pulse", 9, 11);
    held = tot;

    at_phase(5.0);
    pulse(30 * Period);
    wait_cycles(6);
    at_phase(17.0);
    pulse(3.0);
    wait_cycles(10);
    if (hit !== 1'b1 || tot !== held)
      fail($sformatf("pulses while HIT is set changed the code from %0d", held));

    clear_channel();
    expect_idle("CLEAR after a held hit");
    at_phase(5.0);
    pulse(20 * Period);
    wait_cycles(10);
    expect_hit("pulse after CLEAR of a held hit", 19, 21);
  endtask

  task automatic normal_pulses;
    real widths[] = '{1.5, 2.0, 3.3, 7.0, 12.8, 25.0, 33.6, 44.1, 58.0, 62.5};
    real phases[] = '{0.9, 12.5, 21.9};
    real charges_low[]  = '{800.0, 2000.0, 5000.0, 8000.0};
    real charges_high[] = '{4000.0, 20000.0, 40000.0};
    foreach (widths[i])
      foreach (phases[j])
        check_width("pulse", phases[j], widths[i] * Period);

    set_range(1'b0);
    foreach (charges_low[i])
      check_width($sformatf("low range, %0.0f e-", charges_low[i]), 6.0,
                  tot_width(charges_low[i], 1'b0));
    set_range(1'b1);
    foreach (charges_high[i])
      check_width($sformatf("high range, %0.0f e-", charges_high[i]), 6.0,
                  tot_width(charges_high[i], 1'b1));
    set_range(1'b0);
  endtask

  // One path at a time gets the delayed copy of DOUT, up to a whole clock
  // period late. Forcing the net ahead of the synchroniser or the flag moves
  // both edges of the pulse, as a slow route would. Holding a first stage for
  // one edge instead would only shorten the pulse that path sees.
  task automatic skewed_pulses(input bit flag_path);
    real delays[] = '{3.0, 8.0, 12.5, 17.0, 21.0, 24.0, 25.0};
    real widths[] = '{10.0, 2.0 * Period, 60.0 * Period};
    string path = flag_path ? "flag" : "DOUT";
    int step;
    foreach (delays[i])
      foreach (widths[k])
        for (step = 0; step < 20; step++) begin
          real phase = 0.6 + 1.25 * step;
          string label = $sformatf("%s path %0.1f ns late, %0.1f ns pulse at phase %0.2f ns",
                                   path, delays[i], widths[k], phase);
          skew = delays[i];
          clear_channel();
          if (flag_path) force dut.dout_to_catch = dout_late;
          else           force dut.dout_to_sample = dout_late;
          if (widths[k] > 2.0 * Period) watch_for_early_hit();
          at_phase(phase);
          pulse(widths[k]);
          hit_forbidden = 1'b0;
          wait_cycles(12);
          if (widths[k] < Period) expect_hit(label, 0, 1);
          else                    expect_hit(label, code_low(widths[k]), code_high(widths[k]));
          release dut.dout_to_catch;
          release dut.dout_to_sample;
        end
    skew = 0.0;
  endtask

  task automatic enable_low_with_wandering_dout;
    int offset;
    int toggle;
    for (offset = 0; offset < 8; offset++) begin
      clear_channel();
      watch_for_early_hit();
      at_phase(3.0 + 2.9 * offset);
      enable = 1'b0;
      #(offset * Period / 2.0);
      for (toggle = 0; toggle < 40; toggle++) begin
        dout = ~dout;
        #(1.0 + ($urandom(seed) % 1201) / 10.0);
      end
      dout = 1'b0;
      wait_cycles(10);
      expect_idle($sformatf("DOUT wandering from %0d half cycles after EN fell", offset));

      @(negedge clk);
      enable = 1'b1;
      wait_cycles(8);
      hit_forbidden = 1'b0;
      expect_idle($sformatf("EN back high after wandering DOUT, offset %0d", offset));
      wait_for_blanking_end();
      at_phase(8.0);
      pulse(10 * Period);
      wait_cycles(10);
      expect_hit($sformatf("pulse after EN back high, offset %0d", offset), 9, 11);
    end
  endtask

  task automatic enable_rising_with_dout_high;
    int offset;
    for (offset = -4; offset <= 6; offset++) begin
      clear_channel();
      @(negedge clk);
      enable = 1'b0;
      wait_cycles(4);
      @(posedge clk);
      fork
        begin
          #(5 * Period + 7.0);
          pulse(20 * Period);
        end
        begin
          #(5 * Period + 7.0 + offset * Period + 5.0);
          enable = 1'b1;
        end
      join
      wait_cycles(12);
      if (offset >= 0)
        expect_idle($sformatf("EN rising %0d cycles into a 20-cycle pulse", offset));
      else
        expect_idle($sformatf("EN rising %0d cycles before a 20-cycle pulse", -offset));

      wait_for_blanking_end();
      if (hit === 1'b0) begin
        at_phase(14.0);
        pulse(15 * Period);
        wait_cycles(10);
        expect_hit($sformatf("pulse after EN rising, offset %0d", offset), 14, 16);
      end
    end
  endtask

  // RANGE changes keep a latched code and drop a pulse in progress
  task automatic range_changes;
    logic [5:0] held;
    clear_channel();
    set_range(1'b0);
    at_phase(4.0);
    pulse(tot_width(5000.0, 1'b0));
    wait_cycles(10);
    expect_hit("5 ke- before RANGE changes", code_low(tot_width(5000.0, 1'b0)),
               code_high(tot_width(5000.0, 1'b0)));
    held = tot;
    repeat (3) begin
      #7.3 range_select = ~range_select;
      wait_cycles(3);
    end
    wait_for_blanking_end();
    if (hit !== 1'b1 || tot !== held)
      fail($sformatf("RANGE changes moved a latched code from %0d", held));

    clear_channel();
    watch_for_early_hit();
    at_phase(4.0);
    fork
      pulse(30 * Period);
      begin
        #(11 * Period + 3.0) range_select = ~range_select;
        #(9 * Period + 14.0) range_select = ~range_select;
      end
    join
    wait_cycles(10);
    hit_forbidden = 1'b0;
    expect_idle("RANGE toggled during a 30-cycle pulse");
    wait_for_blanking_end();

    clear_channel();
    watch_for_early_hit();
    at_phase(6.0);
    range_select = ~range_select;
    #1.0;
    pulse(12 * Period);
    wait_cycles(10);
    hit_forbidden = 1'b0;
    expect_idle("pulse 1 ns after a RANGE edge");
    wait_for_blanking_end();
    at_phase(6.0);
    pulse(12 * Period);
    wait_cycles(10);
    expect_hit("pulse after blanking of a RANGE edge", 11, 13);
    set_range(1'b0);
  endtask

  // Blanking from RST_N, EN and RANGE edges
  // SETTLE falls, and the catch opens, on CLK edge N + 1 after the pin edge,
  // where N is SettleCycles or BlankCycles, or their RANGE counterparts after
  // a RANGE edge. The edge lands anywhere within a
  // clock period ahead of the first synchroniser stage, so both are checked
  // to lie between N and N + 1 periods after it. After a RANGE edge SETTLE
  // rises within three periods.
  localparam int ResetRelease = 0;
  localparam int EnableRise   = 1;
  localparam int RangeRise    = 2;
  localparam int RangeFall    = 3;

  localparam int InBlanking = 0;
  localparam int JustBefore = 1;
  localparam int Straddling = 2;

  task automatic blanking_trial(input int kind, input int shape);
    string edge_names[4] = '{"RST_N release", "EN rising", "RANGE rising", "RANGE falling"};
    bit    range_edge = kind == RangeRise || kind == RangeFall;
    int    settle_count = range_edge ? range_settle_cycles : settle_cycles;
    int    blank_count  = range_edge ? range_blank_cycles : blank_cycles;
    real   blank_time = blank_count * Period;
    real   phase = uniform(0.1, Period - 0.1);
    real   edge_time;
    real   start;
    real   width;
    real   fall_delay;
    string label;

    clear_channel();
    @(negedge clk);
    if (kind == ResetRelease) rst_n = 1'b0;
    if (kind == EnableRise)   enable = 1'b0;
    wait_cycles(6);

    // Edge
    at_phase(phase);
    label = $sformatf("%s at phase %0.3f ns", edge_names[kind], phase);
    if (settle !== (kind == ResetRelease || kind == EnableRise))
      fail($sformatf("%s: SETTLE %b before the edge", label, settle));
    case (kind)
      ResetRelease: rst_n = 1'b1;
      EnableRise:   enable = 1'b1;
      default:      range_select = ~range_select;
    endcase
    edge_time    = $realtime;
    settle_edges = 0;
    watch_for_early_hit();
    hold_outputs();

    // Pulses
    // Nothing may count until the pulse after blanking. A pulse that starts
    // within two periods of the catch opening can run a count that is then
    // dropped, so it is checked only at the end.
    if (shape == InBlanking) begin
      start = uniform(1.0, blank_time - 70.0 * Period);
      width = uniform(1.0, 60.0 * Period);
      fork
        begin
          #(start);
          pulse(width);
        end
        begin
          // CLEAR must not restart blanking
          #(uniform(1.0, blank_time - 10.0 * Period));
          @(negedge clk);
          clear = 1'b1;
          @(negedge clk);
          clear = 1'b0;
        end
      join
      if (hit !== 1'b0 || tot !== 6'd0)
        fail($sformatf("%s: %0.2f ns pulse %0.2f ns into blanking left HIT or TOT",
                       label, width, start));

      #(edge_time + (blank_count + 1) * Period + uniform(0.1, 2.0) - $realtime);
      start = $realtime - edge_time;
      hit_forbidden = 1'b0;
      hold_watch    = 1'b0;
      pulse(10 * Period);
      wait_cycles(10);
      expect_hit($sformatf("%s, 10-cycle pulse %0.2f ns after the edge", label, start), 9, 11);
    end else begin
      if (shape == JustBefore) begin
        start = blank_time - uniform(0.1, 2.0);
        width = 10.0 * Period;
      end else begin
        start = blank_time - uniform(2.0 * Period, 40.0 * Period);
        width = blank_time - start + uniform(0.1, 20.0 * Period);
      end
      #(start);
      if (shape == JustBefore) hold_watch = 1'b0;
      pulse(width);
      wait_cycles(10);
      hit_forbidden = 1'b0;
      hold_watch    = 1'b0;
      expect_idle($sformatf("%s, %0.2f ns pulse %0.2f ns after the edge", label, width, start));

      at_phase(9.0);
      pulse(12 * Period);
      wait_cycles(10);
      expect_hit($sformatf("%s, pulse after a blanked one", label), 11, 13);
    end

    // SETTLE
    fall_delay = settle_fell - edge_time;
    if (range_edge) begin
      if (settle_edges != 2 || settle_rose - edge_time > 3.0 * Period)
        fail($sformatf("%s: SETTLE made %0d edges, rising %0.2f ns after the edge",
                       label, settle_edges, settle_rose - edge_time));
    end else if (settle_edges != 1) begin
      fail($sformatf("%s: SETTLE made %0d edges", label, settle_edges));
    end
    if (fall_delay <= settle_count * Period || fall_delay > (settle_count + 1) * Period)
      fail($sformatf("%s: SETTLE fell %0.2f ns after the edge", label, fall_delay));
  endtask

  // RANGE edges alternate, so each trial starts with blanking over
  task automatic blanking_edges;
    int trial;
    int kind;
    for (trial = 0; trial < 6; trial++)
      for (kind = ResetRelease; kind <= RangeFall; kind++)
        blanking_trial(kind, trial % 3);
  endtask

  // EN low holds a latched code, or no hit, until blanking after EN rising
  // has ended. Without a latched code, EN falls during a pulse.
  task automatic enable_low_holds(input bit latched, input int length);
    real   blank_time = blank_cycles * Period;
    real   edge_time;
    int    toggle;
    string label;

    if (latched) label = $sformatf("EN low after a %0d-cycle hit", length);
    else         label = $sformatf("EN falling %0d cycles into a pulse", length);

    clear_channel();
    if (latched) begin
      at_phase(5.0);
      pulse(length * Period);
      wait_cycles(10);
      expect_hit(label, length - 1, length + 1);
      hold_outputs();
      at_phase(uniform(0.1, Period - 0.1));
      enable = 1'b0;
    end else begin
      watch_for_early_hit();
      at_phase(5.0);
      dout = 1'b1;
      #(length * Period + uniform(0.1, Period - 0.1));
      enable = 1'b0;
      #(uniform(0.1, 10.0 * Period));
      dout = 1'b0;
      wait_cycles(6);
      expect_idle(label);
      hold_outputs();
    end

    // DOUT wanders while EN is low
    for (toggle = 0; toggle < 20; toggle++) begin
      dout = ~dout;
      #(uniform(1.0, 5.0 * Period));
    end
    dout = 1'b0;
    wait_cycles(4);
    if (settle !== 1'b1)
      fail($sformatf("%s: SETTLE low while EN is low", label));

    // Pulses during blanking
    at_phase(uniform(0.1, Period - 0.1));
    enable = 1'b1;
    edge_time = $realtime;
    repeat (3) begin
      #(uniform(1.0, blank_time / 5.0));
      pulse(uniform(1.0, blank_time / 10.0));
    end
    #(edge_time + (blank_cycles + 1) * Period + uniform(0.1, 2.0) - $realtime);
    hold_watch = 1'b0;
    hit_forbidden = 1'b0;

    // The first pulse after blanking is ignored behind a held hit
    pulse(10 * Period);
    wait_cycles(10);
    if (latched) begin
      if (hit !== 1'b1 || tot !== held_tot)
        fail($sformatf("%s: pulse after blanking moved the held code %0d", label, held_tot));
      clear_channel();
      at_phase(7.0);
      pulse(15 * Period);
      wait_cycles(10);
      expect_hit($sformatf("%s: pulse after CLEAR", label), 14, 16);
    end else begin
      expect_hit($sformatf("%s: pulse after blanking", label), 9, 11);
    end
  endtask

  // A RANGE change inside the long wait after EN rising restarts it as a
  // long wait, so a pulse past the short RANGE wait is still ignored
  task automatic range_during_long_wait;
    real edge_time;
    clear_channel();
    @(negedge clk);
    enable = 1'b0;
    wait_cycles(6);
    at_phase(3.0);
    enable = 1'b1;
    wait_cycles(100);
    at_phase(uniform(0.1, Period - 0.1));
    range_select = ~range_select;
    edge_time = $realtime;
    watch_for_early_hit();
    #((range_blank_cycles + 50) * Period);
    pulse(10 * Period);
    wait_cycles(10);
    hit_forbidden = 1'b0;
    expect_idle("pulse after the RANGE wait inside a long wait");
    #(edge_time + (blank_cycles + 1) * Period + uniform(0.1, 2.0) - $realtime);
    pulse(10 * Period);
    wait_cycles(10);
    expect_hit("pulse after the long wait restarted by RANGE", 9, 11);
    set_range(1'b0);
  endtask

  // Sequence
  initial begin
    rst_n        = 1'bx;
    clear        = 1'bx;
    range_select = 1'bx;
    enable       = 1'bx;
    dout         = 1'bx;

    reset_from_unknown();
    clear_during_long_pulse();
    reset_during_long_pulse();
    short_pulses();
    saturation();
    pulse_while_hit();
    normal_pulses();
    skewed_pulses(1'b0);
    skewed_pulses(1'b1);
    enable_low_with_wandering_dout();
    enable_rising_with_dout_high();
    range_changes();
    blanking_edges();
    enable_low_holds(1'b1, 10);
    enable_low_holds(1'b1, 50);
    enable_low_holds(1'b0, 3);
    enable_low_holds(1'b0, 30);
    range_during_long_wait();

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Watchdog, scaled for about 120 blanking waits
  initial begin
    #(4ms + 300 * blank_cycles * Period);
    $fatal(1, "testbench did not finish");
  end

endmodule

`timescale 1ns/100ps

// ToT counter, hit latch and blanking timer of one wradcount channel. A flag
// clocked by DOUT catches the rising edge of every discriminator pulse, the
// counter adds one for each CLK cycle in which the synchronised DOUT is high
// up to 63, and HIT holds the code from the end of the pulse until CLEAR.
// After reset and EN rising the timer holds SETTLE high for SettleCycles and
// masks DOUT for BlankCycles, and after a RANGE change for the shorter
// RangeSettleCycles and RangeBlankCycles. The catch is armed only
// once DOUT has been seen low after reset, CLEAR or the end of blanking, so a
// pulse already under way never gives a hit with a short count.
module wrc_tot_counter #(
  // The input node recovers at I_RST after reset or EN low, which takes up to
  // 73 us at ss_cold, while a RANGE change settles AOUT within about 6 us.
  parameter int SettleCycles      = 4000,
  parameter int BlankCycles       = 4400,
  parameter int RangeSettleCycles = 500,
  parameter int RangeBlankCycles  = 800
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       CLEAR,
  input  logic       RANGE,
  input  logic       EN,
  input  logic       DOUT,
  output logic [5:0] TOT,
  output logic       HIT,
  output logic       SETTLE
);

  localparam int DoutStages = 2;

  // The flag gets two stages more than DOUT. One covers DOUT reaching its
  // synchroniser up to a clock later than the flag, the other a late
  // resolution of DOUT's first stage. With fewer, the end of a long pulse
  // could be judged before its first count.
  localparam int FlagStages = 4;

  // EN and RANGE get a third stage for edge detection. The timer restarts on
  // the third CLK edge after either pin moves, so it is loaded with that count
  // and then counts CLK edges since the pin edge. Reset clears EN's stages,
  // which makes RST_N release restart the timer just as EN rising does.
  localparam int PinStages  = 3;
  localparam int TimerWidth = $clog2(BlankCycles + 1);

  if (SettleCycles <= PinStages || BlankCycles < SettleCycles ||
      RangeSettleCycles <= PinStages || RangeBlankCycles < RangeSettleCycles ||
      RangeBlankCycles > BlankCycles)
    $error("wrc_tot_counter needs PinStages < settle cycles <= blank cycles, and the RANGE wait no longer");

  // Separate copies of DOUT for the flag and the synchroniser, so that a
  // testbench can skew one path against the other.
  wire dout_to_catch  = DOUT;
  wire dout_to_sample = DOUT;

  logic                  armed;
  logic                  catch_flag;
  logic [DoutStages-1:0] dout_sync;
  logic [FlagStages-1:0] flag_sync;
  logic [PinStages-1:0]  enable_sync;
  logic [PinStages-1:0]  range_sync;
  logic [TimerWidth-1:0] elapsed;
  logic                  long_wait;

  wire dout_high  = dout_sync[DoutStages-1];
  wire flag_early = flag_sync[1];
  wire flag_late  = flag_sync[FlagStages-1];
  wire enabled    = enable_sync[1];
  wire enable_restart = !enable_sync[2];
  wire range_restart  = range_sync[2] != range_sync[1];
  wire restart        = enable_restart || range_restart;
  wire blanking       = elapsed < (long_wait ? BlankCycles : RangeBlankCycles);
  wire settling       = elapsed < (long_wait ? SettleCycles : RangeSettleCycles);

  // Edge catch
  // EN clears the flag directly as well as through armed, because an
  // unbiased discriminator can toggle DOUT before the synchronised EN falls.
  wire catch_release = RST_N & EN & armed;

  always_ff @(posedge dout_to_catch or negedge catch_release)
    if (!catch_release) catch_flag <= 1'b0;
    else                catch_flag <= 1'b1;

  // Synchronisers
  // DOUT's stages reset high, so that arming after reset waits for a real
  // low sample rather than the reset value.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      dout_sync   <= '1;
      enable_sync <= '0;
      range_sync  <= '0;
    end else begin
      dout_sync   <= {dout_sync[DoutStages-2:0], dout_to_sample};
      enable_sync <= {enable_sync[PinStages-2:0], EN};
      range_sync  <= {range_sync[PinStages-2:0], RANGE};
    end

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)      flag_sync <= '0;
    else if (!armed) flag_sync <= '0;
    else             flag_sync <= {flag_sync[FlagStages-2:0], catch_flag};

  // Blanking timer
  // SETTLE is registered to keep comparator glitches off the analog switch.
  // It falls on CLK edge N + 1 after the pin edge, N being the settle cycles
  // of the wait, as arming can start on edge N + 1 of its blank cycles. A
  // RANGE change during the long wait restarts it as a long wait.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      elapsed   <= TimerWidth'(PinStages);
      long_wait <= 1'b1;
      SETTLE    <= 1'b1;
    end else begin
      if (restart)       elapsed <= TimerWidth'(PinStages);
      else if (blanking) elapsed <= elapsed + 1'b1;
      if (enable_restart)                  long_wait <= 1'b1;
      else if (range_restart && !blanking) long_wait <= 1'b0;
      SETTLE <= restart || settling;
    end

  // Arming, count and hit latch
  // A RANGE change drops a pulse in progress because its code would mix two
  // reset currents. A latched code is kept through blanking.
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      armed <= 1'b0;
      HIT   <= 1'b0;
      TOT   <= '0;
    end else if (CLEAR) begin
      armed <= 1'b0;
      HIT   <= 1'b0;
      TOT   <= '0;
    end else if (!armed) begin
      armed <= enabled && !blanking && !HIT && !dout_high;
      if (!HIT) TOT <= '0;
    end else if (!enabled || blanking) begin
      armed <= 1'b0;
      TOT   <= '0;
    end else if (dout_high) begin
      if (TOT != 6'd63) TOT <= TOT + 6'd1;
    end else if (flag_late) begin
      HIT   <= 1'b1;
      armed <= 1'b0;
    end else if (!flag_early) begin
      // A pulse that rose while the flag was still held clear counts with no
      // flag behind it. Drop its count once it has ended.
      TOT <= '0;
    end

endmodule

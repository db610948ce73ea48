`timescale 1ns/1ps

// Stand-in for johnson_divider: reset by rst_n directly, clk_logic held high while in reset
module reset_tb_divider (
  input  logic tap6,
  input  logic half_rate,
  input  logic reset_n,
  output logic clk_logic
);

  logic [8:1] stage;

  always_ff @(posedge tap6 or negedge reset_n) begin
    if (!reset_n) stage <= 8'd0;
    else stage <= {stage[7:1], half_rate ? ~stage[4] : ~stage[8]};
  end

  assign clk_logic = ~(half_rate ? stage[4] : stage[8]);

endmodule


// One reset run of maadll_ctrl in one mode, clocked by the divider stand-in or by a free bench clock
module reset_tb_run #(
  parameter bit HALF_RATE = 1'b0,
  parameter bit DIVIDER   = 1'b1
);

  localparam real TAP6_HALF_PERIOD = HALF_RATE ? 1.5625 : 0.78125;
  localparam real PULSE_NS = 100.0;
  localparam real RELEASE_LIMIT_NS = 2000.0;
  localparam logic [7:0] MARK = 8'h01;

  logic       tap6 = 1'b0;
  logic       bench_clock = 1'b0;
  logic       divided_clock;
  logic       clk_logic;
  logic       rst_n = 1'b1;
  logic [1:0] reg_addr = 2'd2;
  logic [7:0] reg_wdata = MARK;
  logic       reg_write = 1'b1;
  logic [7:0] reg_rdata;
  logic [7:0] pattern = 8'hC0;  // a line about 0.6 periods long, short enough at the window top to be searched
  logic       early = 1'b0;
  logic       late = 1'b0;
  logic       vlow = 1'b0;
  logic       vhigh = 1'b0;
  logic [2:0] band;
  logic       enable, init, cal_hold, locked;
  logic [2:0] sel_a, sel_b;
  logic       copy_sel;
  logic [3:0] coarse_sel;
  logic       load_pick;

  int  unknown = 0;
  int  failures = 0;
  real release_ns = 0.0;
  bit  done = 1'b0;

  // Clocks
  always #(TAP6_HALF_PERIOD) tap6 = ~tap6;

  initial begin
    #3.7;
    forever #12.5 bench_clock = ~bench_clock;
  end

  reset_tb_divider divider (
    .tap6      (tap6),
    .half_rate (HALF_RATE),
    .reset_n   (rst_n),
    .clk_logic (divided_clock)
  );

  assign clk_logic = DIVIDER ? divided_clock : bench_clock;

  maadll_ctrl dut (
    .clk_logic  (clk_logic),
    .rst_n      (rst_n),
    .half_rate  (HALF_RATE),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_write  (reg_write),
    .reg_rdata  (reg_rdata),
    .pattern    (pattern),
    .early      (early),
    .late       (late),
    .vlow       (vlow),
    .vhigh      (vhigh),
    .band       (band),
    .enable     (enable),
    .init       (init),
    .cal_hold   (cal_hold),
    .locked     (locked),
    .sel_a      (sel_a),
    .sel_b      (sel_b),
    .copy_sel   (copy_sel),
    .coarse_sel (coarse_sel),
    .load_pick  (load_pick)
  );

  function automatic string name();
    return $sformatf("%s rate, %s", HALF_RATE ? "half" : "full", DIVIDER ? "divider clock" : "bench clock");
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL: %s: %s", name(), message);
  endtask

  // Unknown output bits, reg_rdata read at every address
  task automatic count_unknown();
    logic [18:0] outputs;
    logic [1:0]  address_kept;
    outputs = {band, enable, init, cal_hold, locked, sel_a, sel_b, copy_sel, coarse_sel, load_pick};
    for (int i = 0; i < 19; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    address_kept = reg_addr;
    for (int address = 0; address < 4; address++) begin
      reg_addr = address[1:0];
      #1;
      for (int i = 0; i < 8; i++) if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1) unknown++;
    end
    reg_addr = address_kept;
    #1;
  endtask

  // clk_logic edges while rst_n is low
  int edges_in_reset = 0;

  always @(posedge clk_logic) if (!rst_n) edges_in_reset++;

  // First sign of life after release
  // The host keeps writing MARK to the phase register through reset, so reg_rdata at address 2 turns to MARK
  // on the first clk_logic edge that the logic acts on.
  bit  watching = 1'b0;
  real rise_time, seen_time;

  always @(reg_rdata) begin
    if (watching && reg_rdata === MARK) begin
      seen_time = $realtime;
      watching = 1'b0;
    end
  end

  task automatic reset_pulse();
    real elapsed;
    reg_addr = 2'd2;
    reg_wdata = MARK;
    reg_write = 1'b1;
    rst_n = 1'b0;

    // The divider's own reset may give clk_logic one rising edge as rst_n falls
    #1;
    edges_in_reset = 0;
    #(PULSE_NS - 11.0);
    count_unknown();
    if (reg_rdata !== 8'h00) fail("phase register not cleared by reset");
    if (DIVIDER && (clk_logic !== 1'b1 || edges_in_reset != 0)) fail("divider does not hold clk_logic in reset");
    #(10.0 - 5.0);

    rst_n = 1'b1;
    rise_time = $realtime;
    seen_time = -1.0;
    watching = 1'b1;
    elapsed = 0.0;
    while (seen_time < 0.0 && elapsed < RELEASE_LIMIT_NS) begin
      #1;
      elapsed += 1.0;
    end
    watching = 1'b0;
    reg_write = 1'b0;
    if (seen_time < 0.0) begin
      fail($sformatf("logic still in reset %0.0f ns after rst_n rose", RELEASE_LIMIT_NS));
      return;
    end
    if (seen_time - rise_time > release_ns) release_ns = seen_time - rise_time;

    repeat (4) @(posedge clk_logic);
    #2;
    count_unknown();

    // The sequencer leaves INIT for the band search
    elapsed = 0.0;
    while (!cal_hold && elapsed < RELEASE_LIMIT_NS) begin
      #1;
      elapsed += 1.0;
    end
    if (cal_hold !== 1'b1 || init !== 1'b0) fail("band search did not start");
  endtask

  initial begin
    // Power-up: inputs known, every flop undefined until rst_n falls
    #7;
    reset_pulse();

    // Second pulse in the middle of the band search
    if (failures == 0) begin
      #613.3;
      reset_pulse();
    end
    done = 1'b1;
  end

endmodule


module reset_tb;

  reset_tb_run #(.HALF_RATE(1'b0), .DIVIDER(1'b1)) full_divider ();
  reset_tb_run #(.HALF_RATE(1'b1), .DIVIDER(1'b1)) half_divider ();
  reset_tb_run #(.HALF_RATE(1'b0), .DIVIDER(1'b0)) full_bench ();
  reset_tb_run #(.HALF_RATE(1'b1), .DIVIDER(1'b0)) half_bench ();

  initial begin
    int failures, unknown;
    real release_ns;

    wait (full_divider.done && half_divider.done && full_bench.done && half_bench.done);
    failures = full_divider.failures + half_divider.failures + full_bench.failures + half_bench.failures;
    unknown = full_divider.unknown + half_divider.unknown + full_bench.unknown + half_bench.unknown;
    release_ns = full_divider.release_ns > half_divider.release_ns ? full_divider.release_ns : half_divider.release_ns;
    if (failures != 0) $fatal(1, "%0d reset checks failed", failures);

    $display("unknown_outputs = %0d", unknown);
    $display("release_ns = %.1f", release_ns);
    $finish;
  end

  initial begin
    #20000;
    $fatal(1, "reset runs did not finish");
  end

endmodule

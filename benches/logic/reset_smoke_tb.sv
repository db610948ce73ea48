`timescale 1ns/1ps

// Directed checks of maadll_ctrl around a crude line model (build and run: see doc/notes/ctrl-logic.md)
module reset_smoke_tb;

  logic       clk_logic = 1'b0;
  logic       rst_n = 1'b0;
  logic       half_rate = 1'b0;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;
  logic [7:0] reg_rdata;
  logic [7:0] pattern = 8'hF0;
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

  maadll_ctrl dut (.*);

  // In lock the divider runs from tap 6, so clk_logic stops while the line is too long to pass its pulses
  // (about 1.3 periods at 640 MHz on transistors); out of lock it runs from clk_in and never stops.
  localparam real PULSE_LOSS = 1.3;
  real length = 0.5;
  always #12.5 if (!locked || !(length > PULSE_LOSS)) clk_logic = ~clk_logic;

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL: %0d ns: %s", $time, message);
  endtask

  // Line model
  // The line length is counted in reference periods. At vcal band b is 0.55 + 0.2 b long, so the search
  // must end at band 2. The window top gives 0.7 of that, and the pump closes 30% of the error a cycle.
  localparam real WINDOW = 0.064;
  real cal_length [8];
  int  mode = 0;
  localparam int NORMAL = 0, TWO_PERIODS = 1, FORCE_EARLY = 2, OUT_OF_BAND = 3;

  function automatic logic [7:0] pattern_of(input real line);
    real edge_time, fraction;
    for (int k = 1; k <= 8; k++) begin
      edge_time = k * line / 8.0;
      fraction = edge_time - $floor(edge_time);
      pattern_of[k - 1] = fraction > 0.5 || fraction == 0.0;
    end
  endfunction

  initial for (int b = 0; b < 8; b++) cal_length[b] = 0.55 + 0.2 * b;

  // The sampler updates half a cycle away from the rising edge
  always @(negedge clk_logic) begin
    if (cal_hold) length = cal_length[band];
    else if (init) length = 0.7 * cal_length[band];
    else if (enable) length = length + 0.3 * (1.0 - length);
    pattern = pattern_of(length);
    early = length < 1.0 - WINDOW;
    late = length > 1.0 + WINDOW;
    vlow = 1'b0;
    case (mode)
      TWO_PERIODS: begin
        pattern = {$urandom % 2 == 1, 1'b1, $urandom % 2 == 1, 1'b0, $urandom % 2 == 1, 1'b1, $urandom % 2 == 1, 1'b0};
        early = 1'b0;
        late = 1'b0;
      end
      FORCE_EARLY: early = 1'b1;
      OUT_OF_BAND: vlow = 1'b1;
      default: ;
    endcase
  end

  // Presets and pump
  always @(negedge clk_logic) begin
    if (rst_n && !enable && !cal_hold && !init) fail("vctrl left floating");
    if (enable && (init || cal_hold)) fail("pump on with a preset");
    if (init && cal_hold) fail("both presets");
  end

  // Walker reference
  // We keep our own copy of the code and check each registered output against it.
  logic [7:0] model_code = 8'd0;
  logic [7:0] previous_code, target_before;
  logic [5:0] selects_before, flipped;

  function automatic logic [2:0] gray(input logic [2:0] value);
    gray = value ^ (value >> 1);
  endfunction

  always @(posedge clk_logic) begin
    target_before = dut.phase_target;
    selects_before = {sel_a, sel_b};
    #1;
    if (dut.reset_n) begin
      logic [7:0] goal, distance;
      logic [2:0] k, kb;
      logic       up, down, pick;
      int         ring;
      ring = half_rate ? 128 : 256;
      previous_code = model_code;
      goal = half_rate ? {1'b0, target_before[6:0]} : target_before;
      distance = (int'(goal) - int'(model_code) + ring) % ring;
      up = distance != 0 && distance <= ring / 2;
      down = distance != 0 && !up;
      if (up) model_code = (int'(model_code) + 1) % ring;
      if (down) model_code = (int'(model_code) + ring - 1) % ring;
      k = model_code[3:1];
      kb = k + {2'd0, model_code[0]};
      pick = (up && previous_code[3:0] == 15 && previous_code[7:4] == 3) ||
             (down && previous_code[3:0] == 0 &&
              (model_code[7:4] == 2 || model_code[7:4] == 3 || model_code[7:4] == (half_rate ? 6 : 10)));
      if (sel_a !== gray(k) || sel_b !== gray(kb) || copy_sel !== model_code[3] ||
          coarse_sel !== model_code[7:4] || load_pick !== pick)
        fail($sformatf("code %0d: sel_a %0d sel_b %0d copy %0d coarse %0d pick %0d", model_code, sel_a, sel_b,
                       copy_sel, coarse_sel, load_pick));
      if (up || down) begin
        flipped = {sel_a, sel_b} ^ selects_before;
        if (flipped == 6'd0 || (flipped & (flipped - 6'd1)) != 6'd0)
          fail($sformatf("step %0d to %0d changes more than one select bit", previous_code, model_code));
      end
    end else begin
      model_code = 8'd0;
    end
  end

  // Host port
  task automatic write(input logic [1:0] address, input logic [7:0] data);
    @(negedge clk_logic);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_logic);
    reg_write = 1'b0;
  endtask

  task automatic expect_read(input logic [1:0] address, input logic [7:0] mask, input logic [7:0] value,
                             input string what);
    reg_addr = address;
    #1;
    if ((reg_rdata & mask) !== value) fail($sformatf("%s: register %0d reads %h", what, address, reg_rdata));
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk_logic);
  endtask

  task automatic restart_in(input logic mode_half);
    rst_n = 1'b0;
    cycles(2);
    half_rate = mode_half;
    mode = NORMAL;
    cycles(2);
    #3 rst_n = 1'b1;
  endtask

  task automatic wait_for_lock(input int limit, input string what);
    int waited = 0;
    while (!dut.locked && waited < limit) begin
      cycles(1);
      waited++;
    end
    if (!dut.locked) fail({what, ": no lock"});
  endtask

  // Targets that cross every carry the load_pick rule names, the wrap and a tie
  logic [7:0] full_walk [6] = '{8'h3F, 8'hC2, 8'h40, 8'hB5, 8'h38, 8'hB8};
  logic [7:0] half_walk [6] = '{8'h7F, 8'h10, 8'h5A, 8'h1F, 8'h65, 8'hF0};

  int start, stop;

  initial begin
    // Reset values
    restart_in(1'b0);
    @(negedge clk_logic);
    expect_read(0, 8'hFF, 8'h01, "control after reset");
    expect_read(1, 8'hFF, 8'h00, "band after reset");
    expect_read(2, 8'hFF, 8'h00, "phase after reset");
    expect_read(3, 8'hFF, 8'h00, "status after reset");
    if (!init || cal_hold || enable) fail("presets after reset");

    // Band search and first lock
    wait (cal_hold);
    start = $time;
    cycles(1);
    for (int b = 0; b < 4; b++) begin
      if (band !== 3'(b)) fail($sformatf("trial %0d is band %0d", b + 1, band));
      if (b < 3) cycles(24);
    end
    wait (!cal_hold);
    stop = $time;
    if (stop - start != 96 * 25) fail($sformatf("search took %0d ns", stop - start));
    cycles(1);
    if (band !== 3'd2) fail($sformatf("search ended at band %0d", band));
    expect_read(3, 8'h02, 8'h02, "calibrated after the search");
    wait_for_lock(160, "first start");

    // Walk the code and check the sticky flags against a polling host
    foreach (full_walk[i]) begin
      write(2, full_walk[i]);
      cycles(140);
    end
    mode = FORCE_EARLY;
    cycles(6);
    mode = NORMAL;
    if (dut.locked) fail("lock kept while early");
    repeat (20) expect_read(3, 8'h10, 8'h10, "lock_lost while polled");
    wait_for_lock(160, "after loss of lock");
    if (band !== 3'd2) fail("band changed by reacquisition");
    write(3, 8'h08);
    expect_read(3, 8'h10, 8'h10, "lock_lost after clearing the other flag");
    write(3, 8'h10);
    expect_read(3, 8'h10, 8'h00, "lock_lost after write 1");

    // False lock on two periods
    mode = TWO_PERIODS;
    cycles(6);
    mode = NORMAL;
    expect_read(3, 8'h08, 8'h08, "false_lock_seen");
    wait_for_lock(160, "after false lock");
    write(3, 8'h18);
    expect_read(3, 8'h18, 8'h00, "flags after write 1");

    // Out-of-band input fails 160 cycles after the search
    mode = OUT_OF_BAND;
    write(0, 8'h03);
    wait (cal_hold);
    wait (!cal_hold);
    start = $time;
    wait (dut.cal_failed);
    stop = $time;
    if (stop - start != 160 * 25) fail($sformatf("time-out after %0d ns", stop - start));
    cycles(20);
    if (enable || !init) fail("pump on after cal_failed");
    mode = NORMAL;

    // Enable cleared and set again
    write(0, 8'h00);
    cycles(4);
    if (enable || !init || cal_hold) fail("presets with enable cleared");
    expect_read(3, 8'h04, 8'h04, "cal_failed kept while stopped");
    write(0, 8'h01);
    cycles(2);
    expect_read(3, 8'h07, 8'h00, "status after enable set again");
    wait_for_lock(300, "after enable");

    // Band override
    write(1, 8'h05);
    write(0, 8'h07);
    cycles(25);
    if (band !== 3'd5 || cal_hold) fail("override band not taken");
    expect_read(1, 8'h07, 8'h05, "band in use");

    // End bands
    for (int b = 0; b < 8; b++) cal_length[b] = 0.8;
    write(0, 8'h03);
    wait (cal_hold);
    wait (!cal_hold);
    cycles(1);
    if (band !== 3'd7) fail("every band short does not end at band 7");

    // Band 0 long at vcal is 0.74 periods at the window top, and goes to band 0 unsearched
    for (int b = 0; b < 8; b++) cal_length[b] = 1.05;
    write(0, 8'h03);
    cycles(2);
    wait (dut.calibrated || cal_hold);
    if (cal_hold || band !== 3'd0) fail("every band long is searched or does not end at band 0");
    for (int b = 0; b < 8; b++) cal_length[b] = 0.55 + 0.2 * b;

    // Half-rate walk across the wrap and the carries
    restart_in(1'b1);
    expect_read(3, 8'hFF, 8'h20, "status in half rate");
    foreach (half_walk[i]) begin
      write(2, half_walk[i]);
      cycles(140);
    end
    if (coarse_sel[3] !== 1'b0) fail("coarse bit 3 set in half rate");

    $display("smoke_failures = %0d", failures);
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL: smoke run did not finish");
    $fatal(1);
  end

endmodule

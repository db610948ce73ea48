`timescale 1ns/1ps

// Control logic of the maadll core on clk_logic: reset synchroniser, host registers, start-up sequencer and
// code walker. Only this logic's own reset is released on clk_logic. The divider that makes clk_logic takes
// rst_n directly, because it holds clk_logic still while it is in reset. locked, the status bit, also picks the
// divider's clock: tap 6 in lock, clk_in otherwise.
module maadll_ctrl (
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic       half_rate,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  input  logic [7:0] pattern,
  input  logic       early,
  input  logic       late,
  input  logic       vlow,
  input  logic       vhigh,
  output logic [2:0] band,
  output logic       enable,
  output logic       init,
  output logic       cal_hold,
  output logic       locked,
  output logic [2:0] sel_a,
  output logic [2:0] sel_b,
  output logic       copy_sel,
  output logic [3:0] coarse_sel,
  output logic       load_pick
);

  localparam logic [1:0] ADDR_CONTROL = 2'd0;
  localparam logic [1:0] ADDR_BAND    = 2'd1;
  localparam logic [1:0] ADDR_PHASE   = 2'd2;
  localparam logic [1:0] ADDR_STATUS  = 2'd3;

  logic       reset_n;
  logic       vctrl_low, vctrl_high;
  logic       run, recalibrate, band_override;
  logic [2:0] override_band;
  logic [7:0] phase_target;
  logic       lock_lost, false_lock_seen;
  logic       calibrated, cal_failed;
  logic       lock_lost_event, false_lock_event;
  logic       status_write;

  // Reset and comparator synchronisers
  maadll_ctrl_sync reset_sync (
    .clk     (clk_logic),
    .clear_n (rst_n),
    .d       (1'b1),
    .q       (reset_n)
  );

  maadll_ctrl_sync vlow_sync (
    .clk     (clk_logic),
    .clear_n (reset_n),
    .d       (vlow),
    .q       (vctrl_low)
  );

  maadll_ctrl_sync vhigh_sync (
    .clk     (clk_logic),
    .clear_n (reset_n),
    .d       (vhigh),
    .q       (vctrl_high)
  );

  // Host registers
  // A flag set in the same cycle as a write-1-to-clear stays set, so no event is lost.
  assign status_write = reg_write && reg_addr == ADDR_STATUS;

  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      run             <= 1'b1;
      recalibrate     <= 1'b0;
      band_override   <= 1'b0;
      override_band   <= 3'd0;
      phase_target    <= 8'd0;
      lock_lost       <= 1'b0;
      false_lock_seen <= 1'b0;
    end else begin
      recalibrate <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            run           <= reg_wdata[0];
            recalibrate   <= reg_wdata[1];
            band_override <= reg_wdata[2];
          end
          ADDR_BAND:  override_band <= reg_wdata[2:0];
          ADDR_PHASE: phase_target  <= reg_wdata;
          default: ;
        endcase
      end
      lock_lost       <= lock_lost_event || (lock_lost && !(status_write && reg_wdata[4]));
      false_lock_seen <= false_lock_event || (false_lock_seen && !(status_write && reg_wdata[3]));
    end
  end

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL: reg_rdata = {5'd0, band_override, 1'b0, run};
      ADDR_BAND:    reg_rdata = {5'd0, band};
      ADDR_PHASE:   reg_rdata = phase_target;
      default:      reg_rdata = {2'd0, half_rate, lock_lost, false_lock_seen, cal_failed, calibrated, locked};
    endcase
  end

  maadll_ctrl_sequencer sequencer (
    .clk              (clk_logic),
    .reset_n          (reset_n),
    .run              (run),
    .restart          (recalibrate),
    .band_override    (band_override),
    .override_band    (override_band),
    .pattern          (pattern),
    .early            (early),
    .late             (late),
    .vctrl_low        (vctrl_low),
    .vctrl_high       (vctrl_high),
    .band             (band),
    .pump_enable      (enable),
    .init             (init),
    .cal_hold         (cal_hold),
    .locked           (locked),
    .calibrated       (calibrated),
    .cal_failed       (cal_failed),
    .lock_lost_event  (lock_lost_event),
    .false_lock_event (false_lock_event)
  );

  maadll_ctrl_walker walker (
    .clk        (clk_logic),
    .reset_n    (reset_n),
    .half_rate  (half_rate),
    .target     (phase_target),
    .sel_a      (sel_a),
    .sel_b      (sel_b),
    .copy_sel   (copy_sel),
    .coarse_sel (coarse_sel),
    .load_pick  (load_pick)
  );

endmodule

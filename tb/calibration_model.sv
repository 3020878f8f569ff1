`timescale 1ns / 1ps

module calibration_model #(
  parameter real UNIT_MA    = 0.08,
  parameter int  BASE_UNITS = 78,
  parameter real SETTLE_NS  = 250.0,
  parameter real DECIDE_NS  = 5.0
) (
  input  logic [5:0] code,
  input  logic       half,
  input  logic       cal_en,
  input  logic       strobe,
  input  real        iref_ma,
  output logic       cmp
);

  real  m1_ma;
  logic m1_known = 1'b0;
  real  replica_ma;
  logic replica_known;

  function automatic real dac_ma(logic [5:0] value, logic half_cell);
    return (BASE_UNITS + value + (half_cell ? 0.5 : 0.0)) * UNIT_MA;
  endfunction

  // dac and vg1 settling
  // the current follows the code after SETTLE_NS as a transport delay, so a
  // strobe that comes too early compares the previous trial
  always @(code or half) begin
    m1_ma    <= #(SETTLE_NS) dac_ma(code, half);
    m1_known <= #(SETTLE_NS) (^{code, half} !== 1'bx);
  end

  // 1:16 replica, enabled by cal_en
  always @* begin
    replica_known = m1_known && (cal_en !== 1'bx) && (cal_en !== 1'bz);
    replica_ma    = cal_en ? m1_ma / 16.0 : 0.0;
  end

  // comparator and its sr latch
  // the latch powers up unknown and changes only when a strobe decides
  initial cmp = 1'bx;

  always @(posedge strobe) begin
    #(DECIDE_NS);
    if (replica_known) cmp = replica_ma > iref_ma;
    else               cmp = 1'bx;
  end

endmodule

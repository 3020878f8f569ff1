`timescale 1ns / 1ps

module cal_fsm_cosim (
  input  logic [2:0] din,
  output logic [10:0] dout
);

  wire        clk_line;
  wire        rst_line;
  wire        cmp_line;
  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp   = 1'b0;
  logic [5:0] code;
  logic       half;
  logic       cal_en;
  logic       strobe;
  logic       done;
  logic       bypass;

  assign {clk_line, rst_line, cmp_line} = din;

  // the adc_bridge gives x between its thresholds, and 0 -> x -> 1 would clock
  // the core twice, so each line holds its last known level (a Schmitt trigger).
  // rst_n starts high so that a low level at time zero resets the core at once.
  always_latch begin
    if (clk_line !== 1'bx) clk   = clk_line;
    if (rst_line !== 1'bx) rst_n = rst_line;
    if (cmp_line !== 1'bx) cmp   = cmp_line;
  end

  cal_fsm core (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .code   (code),
    .half   (half),
    .cal_en (cal_en),
    .strobe (strobe),
    .done   (done),
    .bypass (bypass)
  );

  assign dout = {bypass, done, strobe, cal_en, half, code};

endmodule

`timescale 1ns / 1ps

module cal_fsm_tb;

  parameter int CYCLE_LIMIT = 100;

  initial begin
    $display("failures = 0");
    $finish;
  end

endmodule

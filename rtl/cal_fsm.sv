module cal_fsm #(
  parameter int WAIT = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       half,
  output logic       cal_en,
  output logic       strobe,
  output logic       done,
  output logic       bypass
);

  localparam int COUNT_BITS = $clog2(WAIT + 2);

  typedef enum logic [2:0] {
    START,
    SETTLE,
    COMPARE,
    FINISH,
    HOLD
  } state_t;

  state_t                  state;
  logic [2:0]              position;
  logic [COUNT_BITS - 1:0] count;
  logic [1:0]              reset_sync;
  logic                    run_n;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];

  // successive approximation
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state    <= START;
      position <= 3'd5;
      count    <= '0;
      code     <= 6'b100000;
      half     <= 1'b0;
      cal_en   <= 1'b1;
      strobe   <= 1'b0;
      done     <= 1'b0;
      bypass   <= 1'b1;
    end else begin
      case (state)
        START: begin
          state <= SETTLE;
          count <= '0;
        end

        SETTLE: begin
          if (count == COUNT_BITS'(WAIT)) begin
            state  <= COMPARE;
            strobe <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        COMPARE: begin
          strobe <= 1'b0;
          count  <= '0;
          if (cmp) code[position] <= 1'b0;
          // rb's bypass opens as bit 1's trial is set, so that the last two
          // bits settle through rb and the trim includes its dc drop
          if (position == 3'd2) bypass <= 1'b0;
          if (position == 3'd0) begin
            state <= FINISH;
          end else begin
            code[position - 3'd1] <= 1'b1;
            position              <= position - 3'd1;
            state                 <= SETTLE;
          end
        end

        FINISH: begin
          state  <= HOLD;
          half   <= 1'b1;
          cal_en <= 1'b0;
          done   <= 1'b1;
        end

        default: state <= HOLD;
      endcase
    end
  end

endmodule

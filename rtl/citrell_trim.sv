`timescale 1ns / 1ps
// Pump trim by successive approximation on majority votes of the PFD's order flop.
module citrell_trim #(
    parameter int SETTLE = 128,         // ref cycles from a trial to its first vote
    parameter int VOTES  = 256          // votes a decision
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       order,           // asynchronous to ref_clk
    input  logic       start,
    input  logic       cancel,
    input  logic       clear,           // trim back to 0
    output logic [4:0] trim,            // two's complement
    output logic       done,            // one cycle
    output logic       flag             // order never changed over the whole trim
);

  localparam logic [8:0] SETTLE_LAST = 9'(SETTLE - 1);
  localparam logic [8:0] VOTES_LAST  = 9'(VOTES - 1);
  localparam logic [8:0] HALF        = 9'(VOTES / 2);

  // ---------------------------------------------------------------- ORDER SYNCHRONISER
  logic [1:0] order_s;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) order_s <= 2'b00;
    else        order_s <= {order_s[0], order};

  // ---------------------------------------------------------------- SAR
  typedef enum logic [1:0] {IDLE, SETTLING, VOTING} phase_t;

  phase_t     phase;
  logic [8:0] timer;
  logic [8:0] ones;
  logic [8:0] ones_next;
  logic [2:0] bit_index;
  logic [4:0] code;                     // offset code, trim + 16
  logic       first_vote;
  logic       first_value;
  logic       changed;

  assign ones_next = ones + {8'd0, order_s[1]};

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      timer       <= '0;
      ones        <= '0;
      bit_index   <= '0;
      code        <= 5'd16;
      first_vote  <= 1'b0;
      first_value <= 1'b0;
      changed     <= 1'b0;
      done        <= 1'b0;
      flag        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (cancel || clear) begin
        phase <= IDLE;
        if (clear) begin
          code <= 5'd16;
          flag <= 1'b0;
        end
      end else if (start) begin
        phase      <= SETTLING;
        timer      <= SETTLE_LAST;
        bit_index  <= 3'd4;
        code       <= 5'd16;
        first_vote <= 1'b1;
        changed    <= 1'b0;
        flag       <= 1'b0;
      end else begin
        case (phase)
          IDLE: ;

          SETTLING:
            if (timer != 0) timer <= timer - 9'd1;
            else begin
              phase <= VOTING;
              timer <= VOTES_LAST;
              ones  <= '0;
            end

          // A trial is kept unless more than half of its votes are 1
          VOTING: begin
            ones       <= ones_next;
            first_vote <= 1'b0;
            if (first_vote) first_value <= order_s[1];
            else if (order_s[1] != first_value) changed <= 1'b1;
            if (timer != 0) timer <= timer - 9'd1;
            else begin
              if (ones_next > HALF) code[bit_index] <= 1'b0;
              if (bit_index != 0) begin
                bit_index              <= bit_index - 3'd1;
                code[bit_index - 3'd1] <= 1'b1;
                phase                  <= SETTLING;
                timer                  <= SETTLE_LAST;
              end else begin
                phase <= IDLE;
                done  <= 1'b1;
                flag  <= !changed && (order_s[1] == first_value);
              end
            end
          end

          default: phase <= IDLE;
        endcase
      end
    end

  assign trim = code ^ 5'b10000;

endmodule

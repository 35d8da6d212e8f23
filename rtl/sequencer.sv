`timescale 1ns / 1ps

module sequencer (
  input  logic clk,
  input  logic en,
  output logic en_a,
  output logic fc,
  output logic ready
);

  // clock gates at the pin
  // kit cells, which synthesis can neither split nor duplicate
  logic gated_clock;
  logic gated_low;
  logic falling_clock;

  sg13g2_and2_1  rising_gate (.A(en), .B(clk), .X(gated_clock));
  sg13g2_nor2b_1 low_gate (.A(clk), .B_N(en), .Y(gated_low));
  sg13g2_inv_1   falling_gate (.A(gated_clock), .Y(falling_clock));

  // low phase seen
  // en rising while clk is high passes the rest of the high phase or a runt through the
  // pin gate. the rising count takes its first one from this latch, which opens only in
  // a low phase after en, so that edge is never counted
  logic low_seen;

  sg13g2_dlhrq_1 low_latch (.D(1'b1), .GATE(gated_low), .RESET_B(en), .Q(low_seen));

  // counts on each clock edge
  // the first two stages of each are its synchroniser, and the earlier count ends the
  // wake, which is then timed from the first edge of either kind that sees en
  logic [4:0] rising_count;
  logic [4:0] falling_count;

  always_ff @(posedge gated_clock or negedge en) begin
    if (!en)
      rising_count <= '0;
    else
      rising_count <= {rising_count[3:0], low_seen};
  end

  always_ff @(posedge falling_clock or negedge en) begin
    if (!en)
      falling_count <= '0;
    else
      falling_count <= {falling_count[3:0], 1'b1};
  end

  // outputs
  // FC and EN_A each reach some 0.5 pF of switch gates across the macro, where a slow
  // FC edge lets the fast-charge units drop at different times and kicks the bias lines,
  // so both leave through strong kit buffers
  logic fast_charge;

  assign fast_charge = en & ~(rising_count[3] | falling_count[3]);
  assign ready       = rising_count[4] | falling_count[4];

  sg13g2_buf_8 fast_charge_driver (.A(fast_charge), .X(fc));
  sg13g2_buf_8 enable_driver (.A(en), .X(en_a));

endmodule

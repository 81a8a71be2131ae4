// Sequencer state for d_cosim

`timescale 1ns / 1ps

module pq_sequencer_cosim (
  input  logic [1:0] inputs,
  output logic [3:0] outputs
);

  // Unpack the vectors as {clk_q, en} and {settle, rx_ready, run, bias_en}
  pq_sequencer_state state (
    .en       (inputs[0]),
    .clk_q    (inputs[1]),
    .bias_en  (outputs[0]),
    .run      (outputs[1]),
    .rx_ready (outputs[2]),
    .settle   (outputs[3])
  );

endmodule

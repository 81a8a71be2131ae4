// pirquench wake-up sequencer

`timescale 1ns / 1ps

module pq_sequencer_state (
  input  logic en,
  input  logic clk_q,
  output logic bias_en,
  output logic run,
  output logic rx_ready,
  output logic settle
);

  logic sync_first;
  logic sync_second;

  // Synchronise enable
  always_ff @(posedge clk_q or negedge en) begin
    if (!en) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
    end
  end

  // Start quenching while clk_q is low, so the first q1 pulse is a full one
  always_ff @(negedge clk_q or negedge en) begin
    if (!en)
      run <= 1'b0;
    else
      run <= sync_second;
  end

  // Drive the status outputs
  assign bias_en  = en;
  assign rx_ready = run;
  assign settle   = en & ~run;

endmodule

module pq_sequencer (
  input  logic en,
  input  logic clk_q,
  input  logic q1_delayed,
  output logic bias_en,
  output logic q1,
  output logic q2,
  output logic settle,
  output logic rx_ready
);

  logic run;

  pq_sequencer_state state (
    .en       (en),
    .clk_q    (clk_q),
    .bias_en  (bias_en),
    .run      (run),
    .rx_ready (rx_ready),
    .settle   (settle)
  );

  // Gate the quench phases
  assign q1 = clk_q & run;
  assign q2 = q1 & q1_delayed;

endmodule

// Chopper phase drivers with the range and reset synchronisers of one channel.
module chop_ctrl (
  input  logic ph1,    // chopping phase 1, also the synchroniser clock
  input  logic ph2,
  input  logic hg,     // 1 selects 40 dB
  input  logic rst_n,
  output logic c1,
  output logic c1_n,
  output logic c2,
  output logic c2_n,
  output logic d1,
  output logic d2,
  output logic hg_q,
  output logic hg_qn,
  output logic rst
);

  // RESET SYNCHRONISER
  logic [1:0] rst_sync;

  always_ff @(posedge ph1 or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  // RANGE SYNCHRONISER
  // The flops hold the complement of hg, so clearing them in reset selects 40 dB.
  logic [1:0] lg_sync;

  always_ff @(posedge ph1 or negedge rst_sync[1])
    if (!rst_sync[1]) lg_sync <= 2'b00;
    else              lg_sync <= {lg_sync[0], ~hg};

  // DRIVERS
  // Kit cells are placed by hand because each output drives switch gates
  // (up to 0.5 pF on c1..c2_n) and must own its driver; synthesis would
  // otherwise merge c1 into ph1 and d2 into c1_n with minimum-size cells.
  sg13g2_buf_8 drive_c1   (.A(ph1), .X(c1));
  sg13g2_inv_8 drive_c1_n (.A(ph1), .Y(c1_n));
  sg13g2_buf_8 drive_c2   (.A(ph2), .X(c2));
  sg13g2_inv_8 drive_c2_n (.A(ph2), .Y(c2_n));

  // Demodulator phases overlap in the gap, so the folding nodes always have a path.
  sg13g2_inv_2 drive_d1 (.A(ph2), .Y(d1));
  sg13g2_inv_2 drive_d2 (.A(ph1), .Y(d2));

  sg13g2_inv_2 drive_hg_q  (.A(lg_sync[1]), .Y(hg_q));
  sg13g2_buf_2 drive_hg_qn (.A(lg_sync[1]), .X(hg_qn));
  sg13g2_inv_2 drive_rst   (.A(rst_sync[1]), .Y(rst));

endmodule

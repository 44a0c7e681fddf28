// ==============================================================================
// testmode_top.sv  Sequencer pins as one vector each way, for d_cosim
// ==============================================================================
`timescale 1ns / 1ps

module testmode_top (
  input  logic [11:0] pins_in,
  output logic [3:0]  pins_out
);

  spq_seq sequencer (
    .clk         (pins_in[11]),
    .rst_n       (pins_in[10]),
    .start       (pins_in[9]),
    .settle      (pins_in[8:1]),
    .flag        (pins_in[0]),
    .sel         (pins_out[3]),
    .pass_inband (pins_out[2]),
    .pass_offset (pins_out[1]),
    .done        (pins_out[0])
  );

endmodule

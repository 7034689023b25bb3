// Co-simulation shell of the sequencer for ngspice's d_cosim, with one input and one output vector.
`timescale 1ns / 1ps

module trice_seq_cosim (
    input  logic [5:0] inputs,    // clk rst_n start pa_en cmp_lo cmp_hi, from bit 5 down
    output logic [5:0] outputs    // pa_on stack strobe win_lo win_hi done, from bit 5 down
);

  trice_seq sequencer (
      .clk   (inputs[5]),
      .rst_n (inputs[4]),
      .start (inputs[3]),
      .pa_en (inputs[2]),
      .cmp_lo(inputs[1]),
      .cmp_hi(inputs[0]),
      .pa_on (outputs[5]),
      .stack (outputs[4]),
      .strobe(outputs[3]),
      .win_lo(outputs[2]),
      .win_hi(outputs[1]),
      .done  (outputs[0])
  );

endmodule

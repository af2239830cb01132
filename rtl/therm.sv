`timescale 1ns / 1ps
// therm: the two thermometer decoders of the loop (Sasra block interfaces, section Levels and polarities).
//   DAC:  code 0..31 -> t[30:0], t_i = (code > i); the DAC's output is the number of lines at 1.
//   Band: band 0..15 -> bt[15:1], bt_k = (k <= 15 - band); band 15 has no load (fastest), band 0 all 15.
// Both are monotonic thermometers, so one band step moves exactly one load line. Purely combinational:
// the user registers the lines.
module therm (
    input  logic [4:0]  code,  // DAC code
    input  logic [3:0]  band,  // band code
    output logic [30:0] t,     // DAC unit-cell lines t0..t30
    output logic [15:1] bt     // band load lines t1..t15
);
  always_comb begin
    for (int i = 0; i < 31; i++) t[i] = ({27'd0, code} > i);
    for (int k = 1; k <= 15; k++) bt[k] = (k <= 15 - {28'd0, band});
  end
endmodule

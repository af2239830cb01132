`timescale 1ns / 1ps
// bus_master: the simple bus's master for the C bring-up code, a bench part (DPI: not synthesisable, not in
// the product's logic). Once a reference cycle, when no transfer is under way, it calls the C side
// (sasra_dpi_cycle, sw/bringup_dpi.c) with the data of the transfer that has just ended and the count of
// reference edges since reset; the C side answers with the next transfer, or none. A transfer is a setup
// cycle (psel, !penable) and an access cycle (psel, penable); it ends at the edge where pready is high in
// the access cycle, where prdata is taken. So each bus access of the C code costs two reference cycles.
//   request word: bit 31 a transfer, bit 30 a write, bits 29:24 the address, bits 15:0 the write data
// phase is the C side's progress code (sasra_dpi_phase), for the bench's records.
module bus_master (
    input  logic        clk,
    input  logic        rst,
    output logic        psel,
    output logic        penable,
    output logic        pwrite,
    output logic [5:0]  paddr,
    output logic [15:0] pwdata,
    input  logic [15:0] prdata,
    input  logic        pready,
    output logic [3:0]  phase
);
  import "DPI-C" function int sasra_dpi_cycle(input int rdata, input int cycle);
  import "DPI-C" function int sasra_dpi_phase();

  logic [31:0] cycle;
  logic [15:0] rdata;
  always_ff @(posedge clk) begin : step
    logic [31:0] req;
    if (rst) begin
      psel    <= 1'b0;
      penable <= 1'b0;
      pwrite  <= 1'b0;
      paddr   <= '0;
      pwdata  <= '0;
      cycle   <= '0;
      rdata   <= '0;
      phase   <= '0;
    end else begin
      cycle <= cycle + 1'b1;
      if (psel && !penable) penable <= 1'b1;  // setup -> access
      else if (!psel || pready) begin         // idle, or the access cycle ends here
        req = 32'(sasra_dpi_cycle(32'(psel && !pwrite ? prdata : rdata), 32'(cycle + 1'b1)));
        if (psel && !pwrite) rdata <= prdata;
        psel    <= req[31];
        penable <= 1'b0;
        pwrite  <= req[30];
        paddr   <= req[29:24];
        pwdata  <= req[15:0];
        phase   <= 4'(sasra_dpi_phase());
      end
    end
  end
endmodule

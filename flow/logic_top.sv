`timescale 1ns / 1ps
// The first stage's decision logic feeding stage 1's code into the redundancy correction, as
// one block for the flow. Stages 2 to 8 and the flash come in as pins.
module logic_top (
    input  wire        clk,
    input  wire        rstb,
    input  wire        pd,
    input  wire        p2,
    input  wire        outh,
    input  wire        outl,
    input  wire [13:0] later_codes,
    input  wire [1:0]  flash,
    output wire        sp,
    output wire        sz,
    output wire        sn,
    output wire        d1,
    output wire        d0,
    output wire [9:0]  code
);
  wire [4:0] decision;

  stage_logic first (
      .in ({rstb, pd, p2, outh, outl}),
      .out(decision)
  );

  assign {sp, sz, sn, d1, d0} = decision;

  correction sum (
      .clk        (clk),
      .rstb       (rstb),
      .stage_codes({later_codes, decision[1:0]}),
      .flash      (flash),
      .code       (code)
  );
endmodule

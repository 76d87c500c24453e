`timescale 1ns / 1ps
// stage_logic: decision latch and one-hot DAC select of the 1.5-bit MDAC first stage.
// Co-simulated in cells/stage.spice through d_cosim (Icarus), so it has one input vector and
// one output vector (vlnggen and the bridges keep their bit order that way).
//
//   in  = {p2, p2d, outh, outl}    in[3] .. in[0]
//   out = {sp, sz, sn, d1, d0}     out[4] .. out[0]
//
// p2   : amplify phase; its rising edge latches both comparator decisions.
// p2d  : p2 delayed past this latch and its decode (kit delay cells ANDed with p2 in
//        stage.spice, so it rises late and falls with p2): the DAC select is enabled only
//        once the new code has settled (break-before-make, no old code at p2 rise).
// outh : high when vinp - vinn > +Vref/4;  outl : high when vinp - vinn > -Vref/4.
//
// Thermometer to one-hot select and code D (d1 d0):
//   outh outl = 1 1 -> D = +1, sp, d1 d0 = 10
//               0 1 -> D =  0, sz, d1 d0 = 01
//               0 0 -> D = -1, sn, d1 d0 = 00
//               1 0 -> impossible with working comparators (a bubble); mapped to D = 0
//                      (sz, 01): the middle code is next to either true code, so a single
//                      wrong comparator costs at most one code step, which the 1.5-bit
//                      redundancy absorbs; +1 or -1 could be two steps off. The select
//                      stays one-hot in all four cases.
module stage_logic (
    input  wire [3:0] in,
    output wire [4:0] out
);
  wire p2   = in[3];
  wire p2d  = in[2];
  wire outh = in[1];
  wire outl = in[0];

  // decision latch: both comparators captured together at p2's rising edge; the DAC select
  // and the code come from the same flops, so a late decision can't split them
  logic qh, ql;
  always_ff @(posedge p2) begin
    qh <= outh;
    ql <= outl;
  end

  // decode (one-hot for every (qh, ql))
  wire selp = qh & ql;
  wire selz = qh ^ ql;
  wire seln = ~(qh | ql);

  // DAC select, each gated by p2d; code valid from p2 rise for one period
  assign out = {p2d & selp, p2d & selz, p2d & seln, selp, selz};
endmodule

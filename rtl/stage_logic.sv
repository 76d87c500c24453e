`timescale 1ns / 1ps

// One input and one output vector, because d_cosim's bridges keep their bit order that way.
module stage_logic (
    input  wire [4:0] in,
    output wire [4:0] out
);
  wire rstb = in[4];
  wire pd   = in[3];
  wire p2   = in[2];
  wire outh = in[1];
  wire outl = in[0];

  // one-hot select, straight from the comparators
  // Each StrongARM holds its decision while its strobe is high, from the sampling instant to
  // the next p1, which spans p2. A kit latch here would add 0.37 ns at slow_cold and put the
  // decode after p2's rise, so the comparators are the select's latch.
  wire select_plus  = outh & outl;
  wire select_zero  = outh ^ outl;
  wire select_minus = ~(outh | outl);

  // reset and power-down clear alike
  // pd comes from a flop that sets at once and clears on p1's rise, so run settles a half
  // period before p2 and joins the enable term, which keeps pd off the p2-to-select AND.
  wire run = rstb & ~pd;
  wire enable = p2 & run;

  // code latch, open while p2 is high
  // The code follows the same live decisions as the select and holds them from p2's fall, so a
  // decision that resolves after p2's rise still gives a code that matches the DAC.
  // A bubble (outh high, outl low) decodes as the middle code, one step from either true code.
  logic code_high, code_low;
  always_latch begin
    if (!run) begin
      code_high <= 1'b0;
      code_low  <= 1'b1;
    end else if (p2) begin
      code_high <= outh;
      code_low  <= outl;
    end
  end

  assign out = {enable & select_plus, enable & select_zero, enable & select_minus,
                code_high & code_low, code_high ^ code_low};
endmodule

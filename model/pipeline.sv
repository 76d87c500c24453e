`timescale 1ns / 1ps
// Stages 2 to 8 are BACK_SCALE of the first stage, each with its own seed.
module pipeline #(
    parameter real PERIOD_NS = 40.0,
    parameter real BACK_SCALE = 0.5,           // capacitor size of stages 2 to 8
    parameter real CS_HALF = 349.9e-15,
    parameter real CF = 699.8e-15,
    parameter real UNIT_AREA_UM2 = 231.65,
    parameter real CPI = 160e-15,
    parameter real GAIN_MID = 24800.0,
    parameter real GAIN_POSITIVE = 22400.0,
    parameter real GAIN_NEGATIVE = 22400.0,
    parameter real TAU_NS = 1.6,
    parameter real STEP_NS = 0.5,              // residue update step; settled long before the next stage samples
    parameter real THRESHOLD_HIGH = 0.1,
    parameter real THRESHOLD_LOW = -0.1,
    parameter real VREF = 0.4,
    parameter real NOISE_RMS = 160e-6,
    parameter integer NOISE_ON = 1,
    parameter integer DRAWS_ON = 1,
    parameter integer SEED = 1,
    parameter real OFFSET_MAX = 0.0,           // threshold offsets of every stage, uniform in +-OFFSET_MAX
    parameter integer OFFSET_SEED = 1
) (
    input  real        vin,
    input  wire        rstb,
    output wire        clk,                    // conversion clock, rises in the middle of stage 1's p2
    output wire        sample,                 // stage 1's p1e: its fall is the sampling instant
    output wire [15:0] stage_codes,
    output wire [1:0]  flash,
    output wire [9:0]  code                    // correction's output, LATENCY edges after stage 1's capture
);

  // clock phases of a period T: odd stages sample at T/2 - 0.55 ns and amplify from
  // T/2 + 0.25 ns to T - 0.25 ns; even stages sample at T - 0.55 ns and amplify in the first
  // half of the next period; clk rises in the middle of the odd stages' p2
  logic p1e_odd, p2_odd, p1e_even, p2_even, conversion_clock;
  assign clk = conversion_clock;
  assign sample = p1e_odd;

  initial begin
    p1e_odd = 1'b1;
    p2_odd = 1'b0;
    p1e_even = 1'b0;
    p2_even = 1'b0;
    conversion_clock = 1'b0;
    #(0.25);
    forever begin
      p1e_odd = 1'b1;
      p2_even = 1'b1;
      #(0.25 * PERIOD_NS - 0.25) conversion_clock = 1'b0;
      #(0.25 * PERIOD_NS - 0.55) p1e_odd = 1'b0;
      #(0.30) p2_even = 1'b0;
      #(0.50) begin p2_odd = 1'b1; p1e_even = 1'b1; end
      #(0.25 * PERIOD_NS - 0.25) conversion_clock = 1'b1;
      #(0.25 * PERIOD_NS - 0.55) p1e_even = 1'b0;
      #(0.30) p2_odd = 1'b0;
      #(0.50);
    end
  end

  // threshold offset of a stage: a fixed pseudo-random fraction of OFFSET_MAX
  function automatic real offset(input integer stage, input integer which);
    integer state;
    state = OFFSET_SEED * 7919 + stage * 104729 + which * 1299709;
    state = (state * 1103515245 + 12345) & 32'h7fffffff;
    state = (state * 1103515245 + 12345) & 32'h7fffffff;
    offset = OFFSET_MAX * (2.0 * (state % 100000) / 99999.0 - 1.0);
  endfunction

  genvar k;
  for (k = 1; k <= 8; k = k + 1) begin : stage
    wire p1e = (k % 2) ? p1e_odd : p1e_even;
    wire p2 = (k % 2) ? p2_odd : p2_even;
    wire outh, outl, sp, sz, sn, d1, d0;
    real vout, vin_stage;

    if (k == 1) begin : first
      always @* vin_stage = vin;
    end else begin : back
      always @* vin_stage = stage[k-1].vout;
    end

    stage_model #(
        .SCALE(k == 1 ? 1.0 : BACK_SCALE), .CS_HALF(CS_HALF), .CF(CF),
        .UNIT_AREA_UM2(UNIT_AREA_UM2), .CPI(CPI), .GAIN_MID(GAIN_MID),
        .GAIN_POSITIVE(GAIN_POSITIVE), .GAIN_NEGATIVE(GAIN_NEGATIVE), .TAU_NS(TAU_NS),
        .STEP_NS(STEP_NS), .THRESHOLD_HIGH(THRESHOLD_HIGH + offset(k, 0)),
        .THRESHOLD_LOW(THRESHOLD_LOW + offset(k, 1)), .VREF(VREF), .NOISE_RMS(NOISE_RMS),
        .NOISE_ON(NOISE_ON), .DRAWS_ON(DRAWS_ON), .SEED(SEED + 101 * k)
    ) model (
        .vin(vin_stage), .p1e(p1e), .p2(p2), .sp(sp), .sz(sz), .sn(sn),
        .outh(outh), .outl(outl), .vout(vout)
    );

    // the model has no power-down
    stage_logic logic_of_stage (.in({rstb, 1'b0, p2, outh, outl}), .out({sp, sz, sn, d1, d0}));

    assign stage_codes[2*k-1 -: 2] = {d1, d0};
  end

  // 2-bit flash on the last residue, sampled with the odd stages
  logic [1:0] flash_code;
  assign flash = flash_code;
  initial flash_code = 2'd0;
  always @(negedge p1e_odd)
    flash_code = (stage[8].vout > -VREF / 2) + (stage[8].vout > 0.0) + (stage[8].vout > VREF / 2);

  correction correct (.clk(conversion_clock), .rstb(rstb), .stage_codes(stage_codes),
                      .flash(flash_code), .code(code));

endmodule

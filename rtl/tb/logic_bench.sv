`timescale 1ns / 1ps
module logic_bench;
  localparam real PERIOD = 40.0;
  localparam real VREF = 0.4;
  localparam real OFFSET = 0.099;  // 1 mV inside the redundancy's Vref/4
  localparam int VARIANTS = 8;
  localparam int RAMP = 1024;
  localparam int RANDOM = 600;
  localparam int AFTER_RESET = 400;

  int failures = 0;
  int reset_unknowns = 0;
  int checks = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("%0t fail: %s", $time, what);
  endtask

  task automatic unknown(input string what);
    reset_unknowns++;
    if (reset_unknowns <= 20) $display("%0t unknown: %s", $time, what);
  endtask

  // Icarus reads `if ($isunknown({a, b}))` as true whatever the bits, so every test goes
  // through this function, which the bench checks first
  function automatic bit has_unknown(input logic [63:0] bits);
    has_unknown = $isunknown(bits) != 0;
  endfunction

  initial begin
    if (has_unknown(64'd3) || !has_unknown({60'd0, 4'b0x00}) || !has_unknown({4'bz000, 60'd0}))
      fail("has_unknown does not tell known from unknown bits");
  end

  function automatic int ideal_code(input real vin);
    real scaled;
    scaled = $floor((vin / VREF + 1.0) * 512.0);
    if (scaled < 0.0) ideal_code = 0;
    else if (scaled > 1023.0) ideal_code = 1023;
    else ideal_code = int'(scaled);
  endfunction

  // {sp, sz, sn} for a pair of decisions; a bubble decodes as the middle code
  function automatic logic [2:0] select_of(input logic high, input logic low);
    select_of = (high & low) ? 3'b100 : (!high & !low) ? 3'b001 : 3'b010;
  endfunction

  function automatic logic [1:0] code_of(input logic high, input logic low);
    code_of = (high & low) ? 2'b10 : (!high & !low) ? 2'b00 : 2'b01;
  endfunction

  bit decision_done, correction_done, pipeline_done;

  // decision logic alone, x on every input before each reset

  logic decision_rstb, decision_pd, decision_p2, decision_outh, decision_outl;
  wire [4:0] decision_out;
  bit decision_live;
  logic [1:0] decision_code;

  stage_logic logic_alone (
      .in({decision_rstb, decision_pd, decision_p2, decision_outh, decision_outl}),
      .out(decision_out)
  );

  task automatic decision_check(input logic [2:0] select, input logic [1:0] code,
                                input string when);
    checks++;
    if (decision_live && has_unknown(decision_out))
      unknown($sformatf("stage_logic out %b %s", decision_out, when));
    if (decision_out !== {select, code})
      fail($sformatf("stage_logic out %b, expected %b %s", decision_out, {select, code}, when));
  endtask

  task automatic decision_reset(input string when);
    {decision_rstb, decision_pd, decision_p2, decision_outh, decision_outl} = 5'bxxxxx;
    decision_live = 0;
    #7 decision_rstb = 1'b0;
    decision_live = 1;
    #1 decision_check(3'b000, 2'b01, {"in reset, inputs x, ", when});
    #10 {decision_pd, decision_p2, decision_outh, decision_outl} = 4'b0000;
    #1 decision_check(3'b000, 2'b01, {"in reset, ", when});
    #5 decision_rstb = 1'b1;
    decision_code = 2'b01;
    #1 decision_check(3'b000, 2'b01, {"after reset, ", when});
  endtask

  // one period from p1's rise, stage.sp's phases: the comparators clear when p1e rises and
  // decide 0.3 ns after it falls
  task automatic decision_period(input logic high, input logic low);
    {decision_outh, decision_outl} = 2'b00;
    #1 decision_check(3'b000, decision_code, "in p1");
    #(PERIOD / 2 - 1.3) {decision_outh, decision_outl} = {high, low};
    #0.25 decision_check(3'b000, decision_code, "decided, before p2");
    #0.25 decision_p2 = 1'b1;
    decision_code = code_of(high, low);
    #1 decision_check(select_of(high, low), decision_code, "early in p2");
    #(PERIOD / 2 - 2.6) decision_check(select_of(high, low), decision_code, "late in p2");
    #1 decision_p2 = 1'b0;
    #0.2 decision_check(3'b000, decision_code, "after p2");
    #0.2;
  endtask

  // a decision that resolves after p2's rise, as one within a few mV of a threshold can at
  // slow_cold: the code must end on the decision that the select followed
  task automatic decision_late_period(input logic high, input logic low);
    {decision_outh, decision_outl} = 2'b00;
    #(PERIOD / 2 - 0.5) decision_p2 = 1'b1;
    #0.5 {decision_outh, decision_outl} = {high, low};
    decision_code = code_of(high, low);
    #1 decision_check(select_of(high, low), decision_code, "late decision, in p2");
    #(PERIOD / 2 - 2.5) decision_p2 = 1'b0;
    #0.2 decision_check(3'b000, decision_code, "late decision, after p2");
    #1.3;
  endtask

  // power-down: every select off and the code 0 whatever p2 and the comparators do; rstb is
  // set 3 ns into p1 and pd, when entered here, at 5 ns
  task automatic power_down_period(input logic high, input logic low, input bit enter,
                                   input logic level, input string when);
    {decision_outh, decision_outl} = 2'b00;
    #1 decision_check(3'b000, decision_code, {"in p1, ", when});
    #2 decision_rstb = level;
    if (level !== 1'b1) decision_code = 2'b01;
    #1 decision_check(3'b000, decision_code, {"rstb set in p1, ", when});
    #1 if (enter) decision_pd = 1'b1;
    decision_code = 2'b01;
    #0.1 decision_check(3'b000, 2'b01, {"power-down in p1, ", when});
    #(PERIOD / 2 - 5.4) {decision_outh, decision_outl} = {high, low};
    #0.25 decision_check(3'b000, 2'b01, {"power-down, decided, before p2, ", when});
    #0.25 decision_p2 = 1'b1;
    #1 decision_check(3'b000, 2'b01, {"power-down, early in p2, ", when});
    power_down_toggles(when);
    #(PERIOD / 2 - 14.6) decision_check(3'b000, 2'b01, {"power-down, late in p2, ", when});
    #1 decision_p2 = 1'b0;
    #0.2 decision_check(3'b000, 2'b01, {"power-down, after p2, ", when});
    #0.2;
  endtask

  // the comparators through every pair twice, back to where they started
  task automatic power_down_toggles(input string when);
    logic [1:0] start;
    start = {decision_outh, decision_outl};
    for (int t = 1; t <= 8; t++) begin
      #1 {decision_outh, decision_outl} = start ^ t[1:0];
      #0.5 decision_check(3'b000, 2'b01, {"power-down, comparators toggling in p2, ", when});
    end
  endtask

  // pd asserted 5 ns into p2, with the period's select applied
  task automatic power_down_entry_in_p2(input logic high, input logic low);
    {decision_outh, decision_outl} = 2'b00;
    #1 decision_check(3'b000, decision_code, "in p1, before power-down");
    #(PERIOD / 2 - 1.3) {decision_outh, decision_outl} = {high, low};
    #0.25 decision_check(3'b000, decision_code, "decided, before power-down");
    #0.25 decision_p2 = 1'b1;
    decision_code = code_of(high, low);
    #1 decision_check(select_of(high, low), decision_code, "in p2, before power-down");
    #4 decision_pd = 1'b1;
    decision_code = 2'b01;
    #0.1 decision_check(3'b000, 2'b01, "power-down in p2");
    power_down_toggles("entered in p2");
    #(PERIOD / 2 - 18.7) decision_check(3'b000, 2'b01, "power-down, late in p2, entered in p2");
    #1 decision_p2 = 1'b0;
    #0.2 decision_check(3'b000, 2'b01, "power-down, after p2, entered in p2");
    #0.2;
  endtask

  // pd released 5 ns into p1; the next p2 decodes as usual
  task automatic power_down_exit(input logic high, input logic low);
    {decision_outh, decision_outl} = 2'b00;
    #1 decision_check(3'b000, 2'b01, "power-down, in p1 before release");
    #4 decision_pd = 1'b0;
    #1 decision_check(3'b000, 2'b01, "pd released in p1");
    #(PERIOD / 2 - 6.3) {decision_outh, decision_outl} = {high, low};
    #0.25 decision_check(3'b000, 2'b01, "released, decided, before p2");
    #0.25 decision_p2 = 1'b1;
    decision_code = code_of(high, low);
    #1 decision_check(select_of(high, low), decision_code, "first p2 after power-down, early");
    #(PERIOD / 2 - 2.6) decision_check(select_of(high, low), decision_code,
                                       "first p2 after power-down, late");
    #1 decision_p2 = 1'b0;
    #0.2 decision_check(3'b000, decision_code, "after the first p2 after power-down");
    #0.2;
  endtask

  initial begin : decision_sequence
    int seed;
    logic [1:0] pair;
    seed = 11;
    decision_reset("start");
    #(PERIOD - 24);
    // every decision after every other, the bubble (10) included
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++) begin
        pair = i;
        decision_period(pair[1], pair[0]);
        pair = j;
        decision_period(pair[1], pair[0]);
      end
    decision_reset("mid-run");
    #(PERIOD - 24);
    for (int n = 0; n < 100; n++) begin
      pair = $random(seed);
      decision_period(pair[1], pair[0]);
    end
    for (int n = 0; n < 16; n++) begin
      pair = $random(seed);
      decision_late_period(pair[1], pair[0]);
    end

    // power-down from every held code, entered in p1 and in p2, with rstb high and low, left
    // for every first decision
    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++)
        for (int entry = 0; entry < 2; entry++)
          for (int level = 0; level < 2; level++) begin
            pair = i;
            decision_period(pair[1], pair[0]);
            pair = j;
            if (entry == 0)
              power_down_period(pair[1], pair[0], 1'b1, level[0],
                                $sformatf("entered in p1, rstb %b", level[0]));
            else begin
              power_down_entry_in_p2(pair[1], pair[0]);
              power_down_period(pair[1], pair[0], 1'b0, level[0],
                                $sformatf("after entry in p2, rstb %b", level[0]));
            end
            pair = j + 1;
            power_down_period(pair[1], pair[0], 1'b0, 1'b1, "rstb high");
            pair = 3 - j;
            power_down_exit(pair[1], pair[0]);
            pair = i;
            decision_period(pair[1], pair[0]);
          end

    // p2 and the comparators unknown in power-down
    power_down_period(1'b1, 1'b1, 1'b1, 1'b1, "before unknown inputs");
    {decision_p2, decision_outh, decision_outl} = 3'bxxx;
    #1 decision_check(3'b000, 2'b01, "power-down, p2 and comparators unknown");
    #(PERIOD - 2) decision_check(3'b000, 2'b01, "power-down, p2 and comparators unknown");
    {decision_p2, decision_outh, decision_outl} = 3'b000;
    #1 decision_check(3'b000, 2'b01, "power-down, inputs known again");
    power_down_exit(1'b1, 1'b1);
    decision_period(1'b0, 1'b0);
    decision_done = 1;
  end

  // correction alone, fed by ideal stages computed here

  // the correction's latency as documented there, and checked against it below
  localparam int LATENCY = 5;
  localparam int CONVERSIONS = 3000;

  logic correction_clk, correction_rstb;
  logic [15:0] correction_codes;
  logic [1:0] correction_flash;
  wire [9:0] correction_code;
  bit correction_live;
  int correction_first;
  int correction_checked;
  logic [1:0] stage_code_of [0:CONVERSIONS-1][1:8];
  logic [1:0] flash_of [0:CONVERSIONS-1];
  int ideal_of [0:CONVERSIONS-1];

  correction correction_alone (
      .clk(correction_clk), .rstb(correction_rstb), .stage_codes(correction_codes),
      .flash(correction_flash), .code(correction_code)
  );

  // conversion n of an ideal pipeline whose thresholds (in units of Vref) are shifted, plus
  // a uniform draw within spread
  task automatic convert(input int n, input real x, inout int seed, input real shift_high,
                         input real shift_low, input real spread);
    real residue, high, low;
    int d;
    residue = x;
    for (int k = 1; k <= 8; k++) begin
      high = 0.25 + shift_high + spread * ($dist_uniform(seed, -1000, 1000) / 1000.0);
      low = -0.25 + shift_low + spread * ($dist_uniform(seed, -1000, 1000) / 1000.0);
      d = residue > high ? 1 : (residue > low ? 0 : -1);
      stage_code_of[n][k] = d + 1;
      residue = 2.0 * residue - d;
    end
    flash_of[n] = residue < -0.5 ? 0 : residue < 0.0 ? 1 : residue < 0.5 ? 2 : 3;
    ideal_of[n] = ideal_code(x * VREF);
  endtask

  task automatic correction_reset();
    {correction_clk, correction_rstb, correction_flash} = 'x;
    correction_codes = 'x;
    correction_live = 0;
    #7 correction_rstb = 1'b0;
    correction_live = 1;
    #1 correction_clk = 1'b0;
    #1 if (has_unknown(correction_code))
      unknown($sformatf("correction code %b in reset", correction_code));
    else if (correction_code !== 10'd0)
      fail($sformatf("correction code %0d in reset", correction_code));
    #10 correction_rstb = 1'b1;
  endtask

  // edge e captures stage k's code of conversion e - k/2 and the flash's of e - 4
  task automatic correction_edge(input int e);
    for (int k = 1; k <= 8; k++)
      correction_codes[2*k-1 -: 2] = (e - k / 2 >= 0) ? stage_code_of[e - k / 2][k] : 2'b01;
    correction_flash = (e - 4 >= 0) ? flash_of[e - 4] : 2'd0;
    #(PERIOD / 2) correction_clk = 1'b1;
    #1 begin
      checks++;
      if (correction_live && has_unknown(correction_code))
        unknown($sformatf("correction code %b", correction_code));
      if (e - LATENCY >= correction_first) begin
        correction_checked++;
        if (correction_code !== ideal_of[e - LATENCY])
          fail($sformatf("correction conversion %0d: code %0d, ideal %0d", e - LATENCY,
                         correction_code, ideal_of[e - LATENCY]));
      end
    end
    #(PERIOD / 2 - 1) correction_clk = 1'b0;
  endtask

  initial if (correction_alone.LATENCY != LATENCY)
    fail($sformatf("correction's LATENCY is %0d, the bench takes %0d", correction_alone.LATENCY,
                   LATENCY));

  initial begin : correction_sequence
    int seed, restart;
    real x, extreme;
    seed = 23;
    // code centres with ideal thresholds, then a quarter of an LSB around them with offsets:
    // drawn, every threshold up, down, apart or together at the extremes
    extreme = OFFSET / VREF;
    for (int n = 0; n < CONVERSIONS; n++) begin
      if (n < RAMP) convert(n, (n + 0.5) / 512.0 - 1.0, seed, 0.0, 0.0, 0.0);
      else begin
        x = ($dist_uniform(seed, 0, 1023) + 0.5 + $dist_uniform(seed, -250, 250) / 1000.0)
            / 512.0 - 1.0;
        case (n % 5)
          0: convert(n, x, seed, 0.0, 0.0, extreme);
          1: convert(n, x, seed, extreme, extreme, 0.0);
          2: convert(n, x, seed, -extreme, -extreme, 0.0);
          3: convert(n, x, seed, extreme, -extreme, 0.0);
          default: convert(n, x, seed, -extreme, extreme, 0.0);
        endcase
      end
    end
    correction_reset();
    correction_first = 0;
    restart = CONVERSIONS / 2;
    for (int e = 0; e < CONVERSIONS + LATENCY; e++) begin
      if (e == restart) begin
        correction_reset();
        correction_first = e;
      end
      correction_edge(e);
    end
    if (correction_checked < CONVERSIONS - 2 * LATENCY)
      fail($sformatf("correction checked only %0d codes", correction_checked));
    correction_done = 1;
  end

  // pipelines of the stage model: ideal stages, then thresholds with offsets

  real vin;
  logic rstb;
  event reset_look;
  bit live;
  int epoch;

  for (genvar v = 0; v < VARIANTS; v++) begin : variant
    // 0 ideal, 1 to 3 seeded offsets, 4 to 7 every threshold at an extreme: both up, both
    // down, apart, together
    localparam real SHIFT_HIGH = (v == 4 || v == 6) ? OFFSET : (v == 5 || v == 7) ? -OFFSET : 0.0;
    localparam real SHIFT_LOW = (v == 4 || v == 7) ? OFFSET : (v == 5 || v == 6) ? -OFFSET : 0.0;

    wire clk, sample;
    wire [15:0] stage_codes;
    wire [1:0] flash;
    wire [9:0] code;
    int code_checks = 0;
    int stage_checks = 0;

    pipeline #(
        .NOISE_ON(0), .DRAWS_ON(0), .CPI(0.0), .TAU_NS(0.05),
        .GAIN_MID(1e12), .GAIN_POSITIVE(1e12), .GAIN_NEGATIVE(1e12),
        .THRESHOLD_HIGH(VREF / 4 + SHIFT_HIGH), .THRESHOLD_LOW(-VREF / 4 + SHIFT_LOW),
        .OFFSET_MAX((v >= 1 && v <= 3) ? OFFSET : 0.0), .OFFSET_SEED(v)
    ) pipe (
        .vin(vin), .rstb(rstb), .clk(clk), .sample(sample), .stage_codes(stage_codes),
        .flash(flash), .code(code)
    );

    // each conversion's ideal code, indexed by the edge that takes stage 1's code
    int ideal [$];
    int taken [$];
    int sampled_code = 0;
    int sampled_epoch = -1;

    always @(negedge sample) begin
      sampled_code = ideal_code(vin);
      sampled_epoch = rstb === 1'b1 ? epoch : -1;
    end

    always @(posedge clk) begin
      ideal.push_back(sampled_code);
      taken.push_back(sampled_epoch);
      #1;
      checks++;
      if (live && has_unknown({code, stage_codes, flash}))
        unknown($sformatf("variant %0d code %b stage codes %b flash %b", v, code, stage_codes,
                          flash));
      if (live && rstb === 1'b0 && code !== 10'd0)
        fail($sformatf("variant %0d: code %b in reset", v, code));
      if (ideal.size() > LATENCY) begin
        if (taken[0] == epoch && rstb === 1'b1) begin
          code_checks++;
          if (code !== ideal[0])
            fail($sformatf("variant %0d: code %0d, ideal %0d", v, code, ideal[0]));
        end
        void'(ideal.pop_front());
        void'(taken.pop_front());
      end
    end

    for (genvar k = 1; k <= 8; k++) begin : stage_check
      real sampled;
      bit sampled_in_run, armed;
      logic [2:0] select;
      logic [1:0] pending, decision;
      wire [2:0] selects = {pipe.stage[k].sp, pipe.stage[k].sz, pipe.stage[k].sn};
      wire [1:0] code_out = {pipe.stage[k].d1, pipe.stage[k].d0};

      task automatic look(input bit in_p2, input string when);
        checks++;
        if (live && has_unknown({selects, code_out}))
          unknown($sformatf("variant %0d stage %0d select %b code %b %s", v, k, selects, code_out,
                            when));
        if (live && rstb === 1'b0 && {selects, code_out} !== 5'b00001)
          fail($sformatf("variant %0d stage %0d select %b code %b in reset", v, k, selects,
                         code_out));
        if (armed) begin
          stage_checks++;
          if (in_p2 && $countones(selects) != 1)
            fail($sformatf("variant %0d stage %0d select %b not one-hot %s", v, k, selects, when));
          if (selects !== (in_p2 ? select : 3'b000) || code_out !== decision)
            fail($sformatf("variant %0d stage %0d: vin %.5f select %b code %b, expected %b %b %s",
                           v, k, sampled, selects, code_out, in_p2 ? select : 3'b000, decision,
                           when));
        end
      endtask

      always @(rstb) if (rstb !== 1'b1) armed = 0;

      // the stage's own decisions against its model's thresholds
      always @(negedge pipe.stage[k].p1e) begin
        sampled = pipe.stage[k].vin_stage;
        select = select_of(sampled > pipe.stage[k].model.THRESHOLD_HIGH,
                           sampled > pipe.stage[k].model.THRESHOLD_LOW);
        pending = code_of(sampled > pipe.stage[k].model.THRESHOLD_HIGH,
                          sampled > pipe.stage[k].model.THRESHOLD_LOW);
        sampled_in_run = rstb === 1'b1;
        #0.1 look(1'b0, "decided, before p2");
      end

      always @(posedge pipe.stage[k].p2) begin
        armed = sampled_in_run && rstb === 1'b1;
        decision = pending;
        #1 look(1'b1, "early in p2");
        #(PERIOD / 2 - 2.0) look(1'b1, "late in p2");
      end

      always @(negedge pipe.stage[k].p2) #1 look(1'b0, "after p2");

      always @(reset_look) look(pipe.stage[k].p2, "as reset falls");
    end

    always @(reset_look) begin
      checks++;
      if (has_unknown(code)) unknown($sformatf("variant %0d code %b as reset falls", v, code));
      else if (code !== 10'd0) fail($sformatf("variant %0d: code %0d as reset falls", v, code));
    end

    initial begin
      wait (pipeline_done);
      if (code_checks < RAMP + RANDOM + AFTER_RESET - 20)
        fail($sformatf("variant %0d checked only %0d codes", v, code_checks));
      if (stage_checks < 8 * 4 * (RAMP + RANDOM + AFTER_RESET - 20))
        fail($sformatf("variant %0d made only %0d stage checks", v, stage_checks));
    end
  end

  // drive the pipelines: reset, the 1024 code centres, jittered codes, a mid-run reset
  task automatic pipeline_reset(input int periods);
    rstb = 1'bx;
    live = 0;
    repeat (2) @(negedge variant[0].sample);
    #3 rstb = 1'b0;
    epoch++;
    live = 1;
    #1 -> reset_look;
    repeat (periods) @(negedge variant[0].sample);
    #3 rstb = 1'b1;
  endtask

  initial begin : pipeline_sequence
    int seed;
    seed = 5;
    vin = 0.5 / 512.0 * VREF;
    epoch = 0;
    pipeline_reset(3);
    for (int n = 0; n < RAMP + RANDOM + AFTER_RESET; n++) begin
      if (n == RAMP + RANDOM) pipeline_reset(2);
      @(negedge variant[0].sample);
      #2;
      if (n < RAMP) vin = ((n + 0.5) / 512.0 - 1.0) * VREF;
      else vin = (($dist_uniform(seed, 0, 1023) + 0.5 + $dist_uniform(seed, -250, 250) / 1000.0)
                  / 512.0 - 1.0) * VREF;
    end
    repeat (LATENCY + 2) @(posedge variant[0].clk);
    #2 pipeline_done = 1;
  end

  initial begin
    wait (decision_done && correction_done && pipeline_done);
    #1 $display("logic bench done");
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("checks = %0d", checks);
    $finish;
  end
endmodule

#!/usr/bin/env python3
"""Model bench: the fitted model against the transistor stage over the 64-level ramp."""
import math
import os
import subprocess
import sys

import numpy as np

import model_fit
import model_measure
import stage_mc_post

ROOT = model_fit.ROOT
SOURCES = ['model/stage_model.sv', 'rtl/stage_logic.sv']
WARMUP = 3
RAMP = [-0.4 + k * 0.8 / 63 for k in range(64)]
NOISE_CONVERSIONS = 10000
NOISE_LEVEL = 0.05


def stage_deck(folder, header, netlist):
    source = os.path.join(folder, 'stage_ramp_source.sp')
    subprocess.run([sys.executable, os.path.join(ROOT, 'benches', 'stage_deck.py'), '--plain-ramp',
                    '--warmup', str(WARMUP), '--out', source], check=True, stdout=subprocess.DEVNULL)
    return model_fit.rewrite(source, header, netlist)


def transistor_record(folder, fclk, vddd, count):
    """Vs sampled from the source behind the 50 ohm, residue at the read instant and code of
    each conversion of the stage run."""
    try:
        wave = stage_mc_post.load_wave(os.path.join(folder, 'stage_wave.txt'))
        vs, vod, _, code = stage_mc_post.read_conversions(wave, fclk, vddd, 0, count, source='v(vs)')
    except stage_mc_post.PostError as e:
        raise model_fit.FitError(str(e))
    return vs, vod, code


def clocked_bench(name, parameters, period_ns, levels, display):
    """An Icarus bench of one stage model and stage_logic, clocked like the stage deck: the
    input changes in mid p1, p1e falls at T/2 - 0.55 ns, p2 is high from T/2 + 0.25 ns to
    T - 0.25 ns, and each conversion is printed at its read instant, T - 0.55 ns."""
    values = '\n'.join('    levels[%d] = %.9f;' % (i, v) for i, v in enumerate(levels))
    return '''`timescale 1ns / 1ps
module %(name)s;
  real vin, vout;
  logic p1e, p2, rstb;
  wire outh, outl, sp, sz, sn, d1, d0;
  real levels [0:%(last)d];
  integer n;

  stage_model #(%(parameters)s) model (.vin(vin), .p1e(p1e), .p2(p2), .sp(sp), .sz(sz), .sn(sn),
      .outh(outh), .outl(outl), .vout(vout));
  stage_logic logic_of_stage (.in({rstb, 1'b0, p2, outh, outl}), .out({sp, sz, sn, d1, d0}));

  initial begin
%(values)s
    rstb = 1'b0;
    p1e = 1'b1;
    p2 = 1'b0;
    vin = 0.0;
    #(0.1) rstb = 1'b1;
    #(0.15);
    for (n = 0; n <= %(last)d; n = n + 1) begin
      p1e = 1'b1;
      #(0.75) vin = levels[n];
      #(%(half)f - 1.55) p1e = 1'b0;
      #(0.8) p2 = 1'b1;
      #(%(half)f - 0.8) %(display)s;
      #(0.3) p2 = 1'b0;
      #(0.5);
    end
    $display("bench done");
    $finish;
  end
endmodule
''' % dict(name=name, parameters=parameters, last=len(levels) - 1, values=values, half=period_ns / 2,
           display=display)


def model_record(folder, p, period_ns, vs):
    parameters = model_fit.verilog_parameters(p, 0, 0, 1)
    text = clocked_bench('agreement_bench', parameters, period_ns, vs,
                         '$display("conversion %0d %.9e %b%b %.9e", n, vin, d1, d0, vout)')
    residue, code = [], []
    for line in model_fit.run_icarus(folder, 'agreement_bench', text, SOURCES):
        tok = line.split()
        if tok and tok[0] == 'conversion':
            residue.append(float(tok[4]))
            code.append({'10': 1, '01': 0, '00': -1}[tok[3]])
    if len(residue) != len(vs):
        raise model_fit.FitError('the agreement bench printed %d of %d conversions' % (len(residue), len(vs)))
    return np.array(residue), np.array(code)


def model_noise(folder, p, period_ns):
    """Output noise (V rms) of the model alone, its noise on and draws off, at a fixed input."""
    parameters = model_fit.verilog_parameters(p, 1, 0, 11)
    text = clocked_bench('noise_bench', parameters, period_ns, [NOISE_LEVEL] * NOISE_CONVERSIONS,
                         '$display("conversion %.9e", vout)')
    out = [float(line.split()[1]) for line in model_fit.run_icarus(folder, 'noise_bench', text, SOURCES)
           if line.startswith('conversion ')]
    if len(out) != NOISE_CONVERSIONS:
        raise model_fit.FitError('the noise bench printed %d of %d conversions' % (len(out), NOISE_CONVERSIONS))
    return float(np.std(out, ddof=1))


def main():
    folder = os.environ['SIGNOFF_DIR']
    header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
    fclk = float(os.environ.get('SIGNOFF_FCLK', '25e6'))
    vddd = float(os.environ['SIGNOFF_VDDD'])
    count = WARMUP + len(RAMP)
    try:
        deck = stage_deck(folder, header, netlist)
        process, log = model_fit.start(deck, folder, 'stage_ramp')
        try:
            p, found = model_fit.corner_fit(folder, header, netlist)
        except BaseException:
            process.kill()
            process.wait()
            raise
        model_fit.finish(process, log, marker='stage deck done')
        vs, vod, code = transistor_record(folder, fclk, vddd, count)
        period_ns = 1e9 / fclk
        residue, model_code = model_record(folder, p, period_ns, vs)
        ramp = slice(WARMUP, count)
        worst, index, mismatches = model_measure.agreement(residue[ramp], model_code[ramp], vod[ramp], code[ramp])
        noise = model_noise(folder, p, period_ns)
    except (model_fit.FitError, ValueError, OSError, subprocess.CalledProcessError) as e:
        print('model_run: %s' % e, file=sys.stderr)
        return 1

    with open(os.path.join(folder, 'model_conversions.csv'), 'w') as f:
        f.write('n,vs_v,code_transistor,code_model,residue_transistor_v,residue_model_v,difference_mv\n')
        for i in range(count):
            f.write('%d,%.6f,%d,%d,%.6f,%.6f,%.4f\n' % (i, vs[i], code[i], model_code[i], vod[i], residue[i],
                                                      (residue[i] - vod[i]) * 1e3))
    implied = p['noise_rms'] * (1 + p['cs_cf'])
    print('agreement_mv = %.6g' % (worst * 1e3))
    print('agreement_worst_level_v = %.6g' % vs[WARMUP + index])
    print('code_mismatches = %d' % mismatches)
    print('threshold_fit_error_mv = %.6g' % p['threshold_fit_error_mv'])
    print('ramp_distance_high_mv = %.6g' % (model_measure.nearest_distance(vs[ramp], p['threshold_high']) * 1e3))
    print('ramp_distance_low_mv = %.6g' % (model_measure.nearest_distance(vs[ramp], p['threshold_low']) * 1e3))
    print('model_output_noise_uv = %.6g' % (noise * 1e6))
    print('implied_output_noise_uv = %.6g' % (implied * 1e6))
    print('noise_ratio = %.6g' % (noise / implied))
    for line in model_fit.printed(p, found):
        print(line)
    return 0


if __name__ == '__main__':
    sys.exit(main())

#!/usr/bin/env python3
"""Pipeline bench: the fitted first stage cascaded into the 10-bit converter of the model.

PIPELINE_RECORD=1 runs the long record and writes it to doc/pipeline_record_CORNER.txt, a failed
run too.
"""
import datetime
import math
import os
import re
import subprocess
import sys

import numpy as np

import model_fit
import model_measure
import model_run

ROOT = model_fit.ROOT
SOURCES = ['model/pipeline.sv', 'model/stage_model.sv', 'rtl/stage_logic.sv', 'rtl/correction.sv']
VREF = 0.4
BITS = 10
SEED = 20261220
SHORT = dict(sine=2048, ramp=4096)
LONG = dict(sine=16384, ramp=262144)
AMPLITUDE_DBFS = -0.5
LEAD = 8
RAMP_OVERDRIVE = 0.01


def latency():
    """Edges from stage 1's capture to the corrected code, from rtl/correction.sv."""
    with open(os.path.join(ROOT, 'rtl', 'correction.sv')) as f:
        m = re.search(r'localparam\s+(?:int\s+)?LATENCY\s*=\s*(\d+)', f.read())
    if not m:
        raise model_fit.FitError('rtl/correction.sv has no localparam LATENCY')
    return int(m.group(1))


def coherent_cycles(n):
    """The prime number of cycles nearest 0.4 n (near Nyquist, coprime with n)."""
    def prime(k):
        return k > 1 and all(k % d for d in range(2, int(k ** 0.5) + 1))
    k = int(0.4 * n)
    while not (prime(k) and math.gcd(k, n) == 1):
        k -= 1
    return k


def pipeline_bench(p, period_ns, sine, cycles, ramp):
    """Lead-in conversions (the sine run back from its start, not scored), the sine
    conversions 0 .. sine-1, then the ramp; each code printed after the edge it comes out on."""
    parameters = model_fit.verilog_parameters(p, 1, 1, SEED).replace('.SEED(', '.PERIOD_NS(%.6f), .SEED(' % period_ns)
    amplitude = VREF * 10 ** (AMPLITUDE_DBFS / 20)
    total = sine + ramp
    return '''`timescale 1ns / 1ps
module pipeline_bench;
  real vin;
  logic rstb;
  wire clk, sample;
  wire [15:0] stage_codes;
  wire [1:0] flash;
  wire [9:0] code;
  integer conversion, edges;

  pipeline #(%(parameters)s) converter (.vin(vin), .rstb(rstb), .clk(clk), .sample(sample),
      .stage_codes(stage_codes), .flash(flash), .code(code));

  initial begin
    rstb = 1'b0;
    vin = 0.0;
    conversion = 0;
    edges = 0;
    #(0.1) rstb = 1'b1;
  end

  // the input moves in mid p1 of stage 1
  always @(posedge sample) begin
    #(0.75);
    if (conversion < %(lead)d + %(sine)d)
      vin = %(amplitude).9f * $sin(6.283185307179586 * %(cycles)d * (conversion - %(lead)d) / %(sine)d.0 + 0.3);
    else
      vin = -%(edge).6f + 2.0 * %(edge).6f * (conversion - %(lead)d - %(sine)d) / %(ramp_last)d.0;
  end
  always @(negedge sample) conversion = conversion + 1;

  always @(posedge clk) edges = edges + 1;
  always @(negedge clk) if (edges > 0) begin
    $display("code %%0d %%0d", edges - 1, code);
    if (edges - 1 >= %(lead)d + %(total)d + %(latency)d) begin
      $display("bench done");
      $finish;
    end
  end
endmodule
''' % dict(parameters=parameters, sine=sine, cycles=cycles, amplitude=amplitude, edge=VREF + RAMP_OVERDRIVE,
           ramp_last=ramp - 1, total=total, latency=latency(), lead=LEAD)


def converter_record(folder, p, period_ns, sine, ramp):
    cycles = coherent_cycles(sine)
    text = pipeline_bench(p, period_ns, sine, cycles, ramp)
    codes = {}
    for line in model_fit.run_icarus(folder, 'pipeline_bench', text, SOURCES):
        tok = line.split()
        if len(tok) == 3 and tok[0] == 'code':
            codes[int(tok[1])] = int(tok[2])
    lag = latency()
    try:
        out = np.array([codes[LEAD + n + lag] for n in range(sine + ramp)])
    except KeyError as e:
        raise model_fit.FitError('the pipeline bench printed no code after edge %s' % e)
    return out[:sine], out[sine:], cycles


def static_error(folder, p):
    """Settled residue error of the fitted first stage (noise and draws off) at +-0.4 V
    differential output, against the drawn-ratio ideal; the larger of the two ends (V)."""
    parameters = model_fit.verilog_parameters(p, 0, 0, 1)
    period_ns = 400.0
    text = model_run.clocked_bench('static_bench', parameters, period_ns, [0.4, -0.4],
                                   '$display("conversion %.9e %b%b %.9e", vin, d1, d0, vout)')
    worst = None
    for line in model_fit.run_icarus(folder, 'static_bench', text, ['model/stage_model.sv', 'rtl/stage_logic.sv']):
        tok = line.split()
        if tok and tok[0] == 'conversion':
            vs, code, vout = float(tok[1]), {'10': 1, '01': 0, '00': -1}[tok[2]], float(tok[3])
            ideal = vs * (1 + p['cs_cf']) - p['cs_cf'] * code * VREF
            if abs(abs(ideal) - 0.4) > 1e-3:
                raise model_fit.FitError('static bench: %.4f V in gave code %d, not the swing end' % (vs, code))
            err = abs(vout - ideal)
            worst = err if worst is None else max(worst, err)
    if worst is None:
        raise model_fit.FitError('static bench printed no conversion')
    return worst


def record_path(corner):
    return os.path.join(ROOT, 'doc', 'pipeline_record_%s.txt' % corner)


def write_record(corner, folder, lines, failure=None, dnl=None, inl=None):
    commit = subprocess.run(['git', 'describe', '--always', '--dirty'], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or 'unknown'
    with open(record_path(corner), 'w') as f:
        f.write('Pipeline record of the fitted model at %s: commit %s, run folder %s, %s UTC.\n'
                % (corner, commit, os.path.relpath(folder, ROOT),
                   datetime.datetime.now(datetime.timezone.utc).strftime('%Y-%m-%d %H:%M')))
        f.write('Generated by model/pipeline_run.py (make pipeline RECORD=1). Figures are the model\'s.\n\n')
        if failure:
            f.write('The run failed: %s\n' % failure)
        for line in lines:
            f.write(line + '\n')
        if dnl is not None:
            f.write('\ncode dnl_lsb inl_lsb\n')
            for k in range(len(dnl)):
                f.write('%d %.3f %.3f\n' % (k + 1, dnl[k], inl[k]))


def write_curves(folder, fclk, sine, dnl, inl):
    """The run's spectrum and its DNL and INL per code, for the datasheet's plots."""
    power = model_measure.spectrum_dbfs(sine, 1 << (BITS - 1))
    with open(os.path.join(folder, 'pipeline_spectrum.txt'), 'w') as f:
        f.write('# model pipeline, sine record of %d conversions, no window\n' % len(sine))
        f.write('frequency_hz power_dbfs\n')
        for k, level in enumerate(power):
            f.write('%.6g %.3f\n' % (k * fclk / len(sine), level))
    with open(os.path.join(folder, 'pipeline_linearity.txt'), 'w') as f:
        f.write('# model pipeline, code density of the ramp record; the end codes carry no figure (0)\n')
        f.write('code dnl_lsb inl_lsb\n')
        for code in range(1 << BITS):
            k = code - 1
            inside = 0 <= k < len(dnl)
            f.write('%d %.4f %.4f\n' % (code, dnl[k] if inside else 0.0, inl[k] if inside else 0.0))


def main():
    folder = os.environ['SIGNOFF_DIR']
    header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
    corner = os.environ.get('SIGNOFF_CORNER', 'unknown')
    fclk = float(os.environ.get('SIGNOFF_FCLK', '25e6'))
    record = os.environ.get('PIPELINE_RECORD', '') == '1'
    size = LONG if record else SHORT
    lines = []
    try:
        p, found = model_fit.corner_fit(folder, header, netlist)
        lines += ['static_error_mv = %.6g' % (static_error(folder, p) * 1e3)]
        sine, ramp, cycles = converter_record(folder, p, 1e9 / fclk, size['sine'], size['ramp'])
        sndr, sfdr, enob = model_measure.spectrum(sine, cycles)
        dnl, inl, hits, dnl_codes, inl_codes = model_measure.linearity(ramp, BITS)
        lines += ['sndr_db = %.6g' % sndr, 'sfdr_db = %.6g' % sfdr, 'enob = %.6g' % enob,
                  'dnl_lsb = %.6g' % dnl, 'inl_lsb = %.6g' % inl,
                  'missing_codes = %d' % int(np.sum(dnl_codes <= -1 + 1e-12)),
                  'hits_per_code = %.6g' % hits, 'dnl_resolution_lsb = %.6g' % (1 / math.sqrt(hits)),
                  'sine_conversions = %d' % size['sine'], 'sine_cycles = %d' % cycles,
                  'sine_amplitude_dbfs = %.6g' % AMPLITUDE_DBFS, 'ramp_conversions = %d' % size['ramp']]
        lines += model_fit.printed(p, found)
    except (model_fit.FitError, ValueError, OSError, subprocess.CalledProcessError) as e:
        print('pipeline_run: %s' % e, file=sys.stderr)
        if record:
            write_record(corner, folder, lines, failure=str(e))
        return 1
    write_curves(folder, fclk, sine, dnl_codes, inl_codes)
    for line in lines:
        print(line)
    if record:
        write_record(corner, folder, lines, dnl=dnl_codes, inl=inl_codes)
    return 0


if __name__ == '__main__':
    sys.exit(main())

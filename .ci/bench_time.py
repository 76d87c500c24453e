"""Summed wall time of every simulation run that signoff left in the given folders: each run
folder holds the deck it ran (run.sp, written at the start) and the logs written up to its end."""
import os
import sys

total, runs = 0.0, 0
for top in sys.argv[1:]:
    for folder, _, files in os.walk(top):
        if 'run.sp' not in files:
            continue
        start = os.path.getmtime(os.path.join(folder, 'run.sp'))
        end = max(os.path.getmtime(os.path.join(folder, f)) for f in files)
        total += end - start
        runs += 1
if runs == 0:
    sys.exit('bench_time: no simulation runs under %s' % ' '.join(sys.argv[1:]))
print('CI: summed bench time %.0f s (%.1f min) over %d runs' % (total, total / 60, runs))

"""Summed wall time of the simulation runs that signoff left in the given folders. A run's
folder holds the command line it ran (run.log.cmd for a deck, command.log.cmd for a command),
written at its start, and the logs and records written up to its end."""
import os
import sys

total, runs = 0.0, 0
for top in sys.argv[1:]:
    for folder, _, files in os.walk(top):
        if 'run.log.cmd' not in files and 'command.log.cmd' not in files:
            continue
        times = [os.lstat(os.path.join(folder, f)).st_mtime for f in files]
        total += max(times) - min(times)
        runs += 1
if runs == 0:
    sys.exit('bench_time: no simulation runs under %s' % ' '.join(sys.argv[1:]))
print('CI: summed bench time %.0f s (%.1f min) over %d runs' % (total, total / 60, runs))

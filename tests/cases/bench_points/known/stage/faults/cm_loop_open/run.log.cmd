cd /var/tmp/signoff-copy/project && /opt/signoff/bin/signoff run signoff/stage.toml --only =spec --out build/signoff/stage/faults/cm_loop_open/run -j 8 --seed 0

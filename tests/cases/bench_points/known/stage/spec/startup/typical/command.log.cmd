python3 benches/startup_run.py

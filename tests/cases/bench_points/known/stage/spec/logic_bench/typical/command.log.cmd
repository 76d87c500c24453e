python3 rtl/tb/logic_bench_run.py

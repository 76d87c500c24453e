cd /work && bash -e -o pipefail -c 'python3 benches/rate_run.py'

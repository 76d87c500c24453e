python3 benches/other.py

* ramp

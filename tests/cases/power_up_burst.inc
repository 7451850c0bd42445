* written by tests/cases/make_frames.py: short burst after a supply ramp with EN strapped high
.param frame_start=6e-06 frame_end=1.2e-05
venvelope env 0 pwl(0 0 6e-06 0 6.002e-06 1 6.75e-06 1 6.752e-06 0 7e-06 0 7.002e-06 1 7.25e-06 1 7.252e-06 0 8e-06 0 8.002e-06 1 8.75e-06 1 8.752e-06 0 9e-06 0 9.002e-06 1 9.25e-06 1 9.252e-06 0 1e-05 0 1.0002e-05 1 1.025e-05 1 1.0252e-05 0 1.1e-05 0 1.1002e-05 1 1.125e-05 1 1.1252e-05 0)

* written by tests/cases/make_frames.py: short burst after EN, at the carrier duty of the random frame
.param frame_start=3e-06 frame_end=9e-06
venvelope env 0 pwl(0 0 3e-06 0 3.002e-06 1 3.75e-06 1 3.752e-06 0 4e-06 0 4.002e-06 1 4.25e-06 1 4.252e-06 0 5e-06 0 5.002e-06 1 5.75e-06 1 5.752e-06 0 6e-06 0 6.002e-06 1 6.25e-06 1 6.252e-06 0 7e-06 0 7.002e-06 1 7.25e-06 1 7.252e-06 0 8e-06 0 8.002e-06 1 8.25e-06 1 8.252e-06 0)

* written by tests/cases/make_frames.py: no carrier while the ripple runs, then a short burst that must be decoded
.param frame_start=2.2e-05 frame_end=3e-05
venvelope env 0 pwl(0 0 2.2e-05 0 2.2002e-05 1 2.275e-05 1 2.2752e-05 0 2.3e-05 0 2.3002e-05 1 2.325e-05 1 2.3252e-05 0 2.4e-05 0 2.4002e-05 1 2.475e-05 1 2.4752e-05 0 2.5e-05 0 2.5002e-05 1 2.525e-05 1 2.5252e-05 0 2.6e-05 0 2.6002e-05 1 2.675e-05 1 2.6752e-05 0 2.7e-05 0 2.7002e-05 1 2.725e-05 1 2.7252e-05 0 2.8e-05 0 2.8002e-05 1 2.825e-05 1 2.8252e-05 0 2.9e-05 0 2.9002e-05 1 2.925e-05 1 2.9252e-05 0)

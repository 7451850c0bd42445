* written by tests/cases/make_frames.py: no carrier while the ripple runs, then a short burst that must be decoded
.param frame_start=2.15e-05 frame_end=2.75e-05
venvelope env 0 pwl(0 0 2.15e-05 0 2.1502e-05 1 2.225e-05 1 2.2252e-05 0 2.25e-05 0 2.2502e-05 1 2.275e-05 1 2.2752e-05 0 2.35e-05 0 2.3502e-05 1 2.425e-05 1 2.4252e-05 0 2.45e-05 0 2.4502e-05 1 2.475e-05 1 2.4752e-05 0 2.55e-05 0 2.5502e-05 1 2.575e-05 1 2.5752e-05 0 2.65e-05 0 2.6502e-05 1 2.675e-05 1 2.6752e-05 0)

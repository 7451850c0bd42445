* written by tests/cases/make_frames.py: 32-bit pseudo-random word at 75 and 25 % between preamble and trailer
.param frame_start=3e-06 frame_end=3.9e-05
venvelope env 0 pwl(0 0 3e-06 0 3.002e-06 1 3.75e-06 1 3.752e-06 0 4e-06 0 4.002e-06 1 4.25e-06 1 4.252e-06 0 5e-06 0 5.002e-06 1 5.75e-06 1 5.752e-06 0 6e-06 0 6.002e-06 1 6.75e-06 1 6.752e-06 0 7e-06 0 7.002e-06 1 7.75e-06 1 7.752e-06 0 8e-06 0 8.002e-06 1 8.75e-06 1 8.752e-06 0 9e-06 0 9.002e-06 1 9.25e-06 1 9.252e-06 0 1e-05 0 1.0002e-05 1 1.075e-05 1 1.0752e-05 0 1.1e-05 0 1.1002e-05 1 1.125e-05 1 1.1252e-05 0 1.2e-05 0 1.2002e-05 1 1.225e-05 1 1.2252e-05 0 1.3e-05 0 1.3002e-05 1 1.325e-05 1 1.3252e-05 0 1.4e-05 0 1.4002e-05 1 1.425e-05 1 1.4252e-05 0 1.5e-05 0 1.5002e-05 1 1.575e-05 1 1.5752e-05 0 1.6e-05 0 1.6002e-05 1 1.675e-05 1 1.6752e-05 0 1.7e-05 0 1.7002e-05 1 1.775e-05 1 1.7752e-05 0 1.8e-05 0 1.8002e-05 1 1.825e-05 1 1.8252e-05 0 1.9e-05 0 1.9002e-05 1 1.925e-05 1 1.9252e-05 0 2e-05 0 2.0002e-05 1 2.025e-05 1 2.0252e-05 0 2.1e-05 0 2.1002e-05 1 2.175e-05 1 2.1752e-05 0 2.2e-05 0 2.2002e-05 1 2.225e-05 1 2.2252e-05 0 2.3e-05 0 2.3002e-05 1 2.325e-05 1 2.3252e-05 0 2.4e-05 0 2.4002e-05 1 2.475e-05 1 2.4752e-05 0 2.5e-05 0 2.5002e-05 1 2.525e-05 1 2.5252e-05 0 2.6e-05 0 2.6002e-05 1 2.625e-05 1 2.6252e-05 0 2.7e-05 0 2.7002e-05 1 2.775e-05 1 2.7752e-05 0 2.8e-05 0 2.8002e-05 1 2.875e-05 1 2.8752e-05 0 2.9e-05 0 2.9002e-05 1 2.925e-05 1 2.9252e-05 0 3e-05 0 3.0002e-05 1 3.075e-05 1 3.0752e-05 0 3.1e-05 0 3.1002e-05 1 3.175e-05 1 3.1752e-05 0 3.2e-05 0 3.2002e-05 1 3.225e-05 1 3.2252e-05 0 3.3e-05 0 3.3002e-05 1 3.375e-05 1 3.3752e-05 0 3.4e-05 0 3.4002e-05 1 3.425e-05 1 3.4252e-05 0 3.5e-05 0 3.5002e-05 1 3.575e-05 1 3.5752e-05 0 3.6e-05 0 3.6002e-05 1 3.675e-05 1 3.6752e-05 0 3.7e-05 0 3.7002e-05 1 3.725e-05 1 3.7252e-05 0 3.8e-05 0 3.8002e-05 1 3.825e-05 1 3.8252e-05 0)

* written by tests/cases/make_frames.py: 32-bit word holding every ordered pair of 1 at 65 and 80 % and 0 at 20 and 35 %
.param frame_start=3e-06 frame_end=3.9e-05
venvelope env 0 pwl(0 0 3e-06 0 3.002e-06 1 3.75e-06 1 3.752e-06 0 4e-06 0 4.002e-06 1 4.25e-06 1 4.252e-06 0 5e-06 0 5.002e-06 1 5.65e-06 1 5.652e-06 0 6e-06 0 6.002e-06 1 6.35e-06 1 6.352e-06 0 7e-06 0 7.002e-06 1 7.35e-06 1 7.352e-06 0 8e-06 0 8.002e-06 1 8.2e-06 1 8.202e-06 0 9e-06 0 9.002e-06 1 9.35e-06 1 9.352e-06 0 1e-05 0 1.0002e-05 1 1.08e-05 1 1.0802e-05 0 1.1e-05 0 1.1002e-05 1 1.135e-05 1 1.1352e-05 0 1.2e-05 0 1.2002e-05 1 1.265e-05 1 1.2652e-05 0 1.3e-05 0 1.3002e-05 1 1.32e-05 1 1.3202e-05 0 1.4e-05 0 1.4002e-05 1 1.42e-05 1 1.4202e-05 0 1.5e-05 0 1.5002e-05 1 1.58e-05 1 1.5802e-05 0 1.6e-05 0 1.6002e-05 1 1.62e-05 1 1.6202e-05 0 1.7e-05 0 1.7002e-05 1 1.765e-05 1 1.7652e-05 0 1.8e-05 0 1.8002e-05 1 1.88e-05 1 1.8802e-05 0 1.9e-05 0 1.9002e-05 1 1.98e-05 1 1.9802e-05 0 2e-05 0 2.0002e-05 1 2.065e-05 1 2.0652e-05 0 2.1e-05 0 2.1002e-05 1 2.165e-05 1 2.1652e-05 0 2.2e-05 0 2.2002e-05 1 2.235e-05 1 2.2352e-05 0 2.3e-05 0 2.3002e-05 1 2.335e-05 1 2.3352e-05 0 2.4e-05 0 2.4002e-05 1 2.42e-05 1 2.4202e-05 0 2.5e-05 0 2.5002e-05 1 2.535e-05 1 2.5352e-05 0 2.6e-05 0 2.6002e-05 1 2.68e-05 1 2.6802e-05 0 2.7e-05 0 2.7002e-05 1 2.735e-05 1 2.7352e-05 0 2.8e-05 0 2.8002e-05 1 2.865e-05 1 2.8652e-05 0 2.9e-05 0 2.9002e-05 1 2.92e-05 1 2.9202e-05 0 3e-05 0 3.0002e-05 1 3.02e-05 1 3.0202e-05 0 3.1e-05 0 3.1002e-05 1 3.18e-05 1 3.1802e-05 0 3.2e-05 0 3.2002e-05 1 3.22e-05 1 3.2202e-05 0 3.3e-05 0 3.3002e-05 1 3.365e-05 1 3.3652e-05 0 3.4e-05 0 3.4002e-05 1 3.48e-05 1 3.4802e-05 0 3.5e-05 0 3.5002e-05 1 3.58e-05 1 3.5802e-05 0 3.6e-05 0 3.6002e-05 1 3.665e-05 1 3.6652e-05 0 3.7e-05 0 3.7002e-05 1 3.725e-05 1 3.7252e-05 0 3.8e-05 0 3.8002e-05 1 3.825e-05 1 3.8252e-05 0)

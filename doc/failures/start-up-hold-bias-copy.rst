Start-up hold ended by the bias's start
=======================================

The first cut of the new start-up hold charged READYC from a PB copy (w=0.5u l=2u) into an
8 um cap_cmim square. In the demodulator testbench at tt the hold ended 0.066 us after EN
(late_done_after_en_us, run build/demod/v1_demod_tt, schematic).

Evidence. A copy of that deck saving PB showed PB at 0.586 V from 1.05 to 1.25 us, against
0.821 V once the bias had settled, so the copy carried some twenty times its final current
while the start-up kick acted. An NB copy of the same width then ran into the opposite
fault. In whole-receiver start-up runs (with a bias whose kick let go quickly, an experiment
of build/demod only) its hold was 1.17 us at tt and 0.47 us at fast but did not end within
2.8 us at slow. A DC sweep at each corner's final NB gave the narrow copy 0.21, 0.15 and
0.27 times the current of one 2 um finger of the detector's sinks at tt, slow and fast.

Cause. A PB copy follows the kick, which pulls PB far below its final level. A 0.5 um wide
NMOS has a higher threshold than the 2 um fingers of the bias diode and the sinks, most of all
at slow, so its current does not track theirs.

Fix. An NB copy of one sink finger (w=2u l=2u) empties READYC, which EN low holds at VDD, into
a 12 um square. In whole-receiver runs of the tree's bias from a DC supply (EN at 0.2 us, no
carrier, schematic) the hold ended 1.41, 2.16 and 0.95 us after EN at tt, slow and fast, and
no DATA or CLK edge came before the first burst (runs build/demod/f4_tt, f4_slow, f4_fast).

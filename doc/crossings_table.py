"""Writes the figures table of doc/crossings.rst from the runs of make crossings in build/crossings.

python3 doc/crossings_table.py > table.rst, then paste it under the record's Results. Exits
non-zero when a run folder or a figure is missing.
"""

import re
import sys
from pathlib import Path

RUNS = Path(__file__).resolve().parent.parent / "build" / "crossings"
CROSSINGS = ['ss_cold_high', 'ff_hot_low', 'ss_passives_fast', 'ff_passives_slow']


def figures(bench, crossing, carrier_mv=None):
    """Every 'name = number' that a run's deck and decoder printed."""
    folder = RUNS / bench / "spec" / bench / (crossing + (f"_carrier_mv_{carrier_mv}" if carrier_mv else ""))
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.exists():
            for match in re.finditer(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.M):
                found[match[1]] = float(match[2])
    if not found:
        raise SystemExit(f"crossings_table: no run in {folder}")
    return found


def written(value, digits):
    text = f"{value:.2g}" if digits < 0 else f"{value:.{digits}f}"
    return text.replace("-", "\u2212")


# testbench, figure, limit, [(name, digits, carrier)], carrier of the whole row
ROWS = [
 ('hold', '40 ns glitches passed (edges)', 'at most 0', [('glitches_passed', 0)], None),
 ('hold', '120 ns pulses lost', 'at most 0', [('pulses_lost', 0)], None),
 ('hold', 'rise and fall timer delays (ns)', '48 to 100', [('delay_rise_ns', 1), ('delay_fall_ns', 1)], None),
 ('hold', 'rejection edge, high and low (ns)', '', [('reject_edge_high_ns', 0), ('reject_edge_low_ns', 0)], None),
 ('release', 'release from 600 mV (ns)', 'at most 60', [('release_ns', 1)], 600),
 ('release', 'zero-crossing and crest cut (ns)', '', [('release_zero_ns', 1), ('release_crest_ns', 1)], 600),
 ('release', 'detector, zero and crest cut (ns)', '', [('detector_zero_ns', 1), ('detector_crest_ns', 1)], 600),
 ('release', 'comparator, zero and crest cut (ns)', '', [('comparator_zero_ns', 1), ('comparator_crest_ns', 1)], 600),
 ('release', 'VR − VS at rest (mV)', '', [('offset_mv', 1)], 600),
 ('release', 'VS − VR under 600 mV (mV)', '', [('clamp_mv', 0)], 600),
 ('release', 'tank current under 600 mV, one detector (uA)', '', [('tank_ua', 2)], 600),
 ('release', "clamp's own current under 600 mV (uA)", '', [('clamp_ua', 2)], 600),
 ('release', "assist's current under 600 mV (% of its pull-down)", 'at most 1', [('assist_carrier_pct', 2)], 600),
 ('release', 'peak junction forward bias (mV)', '', [('junction_forward_mv', 0)], 600),
 ('threshold', 'carrier-peak threshold (mV)', '70 to 170', [('carrier_mv', 2)], None),
 ('startup', 'settle_us, worst case (us)', 'at most 10', [('settle_us', 2)], None),
 ('startup', 'after 1 us ramp, 1 ms ramp, EN (us)', '', [('settle_ramp1us_us', 2), ('settle_ramp1ms_us', 2), ('settle_en_us', 2)], None),
 ('startup', '1 us ramp with a 600 mV carrier (us)', '', [('settle_carrier_us', 2)], None),
 ('startup', 'NB peak over its final level after EN', 'at most 1.2', [('nb_peak_ratio', 3)], None),
 ('startup', 'NB peak over its final level, 1 us ramp', '', [('nb_peak_ramp_ratio', 3)], None),
 ('startup', 'copy error at the DC operating point (%)', '', [('dc_error_pct', -1)], None),
 ('startup', 'bias shift under 600 mV, NB and PB copies (%)', '', [('carrier_shift_n_pct', 2), ('carrier_shift_p_pct', 2)], None),
 ('startup', 'peak junction forward bias, carrier on the ramp (mV)', '', [('carrier_junction_forward_mv', 0)], None),
 ('demod', 'bits decoded of 19', 'no row', [('bits_ok', 0)], None),
 ('demod', 'READY after EN (us)', '', [('ready_after_en_us', 2)], None),
 ('demod', 'first CLK rise, preamble from 3.25 us (us)', '', [('clk_first_us', 2)], None),
 ('demod', 'late ENV, hold waits and CLK stays low (1 when met)', 'no row', [('late_ready_ok', 0)], None),
 ('demod', 'shortest DATA setup and hold against CLK (ns)', '', [('setup_ns', 1), ('hold_ns', 1)], None),
 ('current', 'supply current while decoding, 220 and 600 mV (uA)', 'at most 25', [('idd_ua', 2, 220), ('idd_ua', 2, 600)], None),
 ('current', 'supply current with EN low, and idle after EN (uA)', '', [('idd_off_ua', 3, 220), ('idd_idle_ua', 2, 220)], None),
 ('current', 'bits decoded of 2 after EN rises', 'at least 2', [('burst_bits_ok', 0, 220)], None),
 ('power_up', 'DATA and CLK edges before the first burst', 'at most 0', [('false_edges', 0)], None),
 ('frame', 'bits decoded, 220 and 600 mV', 'at least 32', [('bits_ok', 0, 220), ('bits_ok', 0, 600)], None),
 ('frame', 'COMP rises per burst, most, 220 and 600 mV', '', [('comp_rises_per_burst_max', 0, 220), ('comp_rises_per_burst_max', 0, 600)], None),
 ('frame', 'shortest ENV high, 220 and 600 mV (ns)', '', [('env_high_min_ns', 1, 220), ('env_high_min_ns', 1, 600)], None),
 ('frame', 'shortest ENV low, 220 and 600 mV (ns)', '', [('env_low_min_ns', 1, 220), ('env_low_min_ns', 1, 600)], None),
 ('pulse_width', 'bits decoded, 220 and 600 mV', 'at least 32', [('bits_ok', 0, 220), ('bits_ok', 0, 600)], None),
 ('pulse_width', "COMP's shortest gap at 600 mV (ns)", 'at least 120', [('comp_gap_min_ns', 1, 600)], None),
 ('pulse_width', "margin of the shortest 65 % '1', 220 and 600 mV (% of the bit)", 'at least 9', [('margin_one_65_pct', 2, 220), ('margin_one_65_pct', 2, 600)], None),
 ('pulse_width', "margin of the longest 35 % '0', 220 and 600 mV (% of the bit)", 'at least 9', [('margin_zero_35_pct', 2, 220), ('margin_zero_35_pct', 2, 600)], None),
 ('pulse_width', "COMP's stretch of an 80 % '1' at 600 mV (ns)", '', [('comp_stretch_one_80_ns', 1, 600)], None),
]


def main(benches):
    lines = []
    for bench, label, limit, names, carrier in ROWS:
        if benches and bench not in benches:
            continue
        cells = []
        for crossing in CROSSINGS:
            parts = []
            for name, digits, *own in names:
                found = figures(bench, crossing, own[0] if own else carrier)
                if name not in found:
                    raise SystemExit(f"crossings_table: {bench} at {crossing} printed no {name}")
                parts.append(written(found[name], digits))
            cells.append(", ".join(parts))
        lines.append(f"   * - {bench}\n     - {label}\n     - {limit}\n" + "".join(f"     - {cell}\n" for cell in cells))
    print("".join(lines), end="")


if __name__ == "__main__":
    main(set(sys.argv[1:]))

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from enkflip import MeasurementError, measure, rig
from enkflip.waveform import read_table

START, STOP = 0.0, 3.2e-3


def main():
    table = read_table(Path(os.environ["SIGNOFF_DIR"]) / "ad_mismatch.txt")
    rail = float(table["v(vr)"].mean())
    # the ammeter reads positive from the pass into the rail
    current = table["i(vpass)"]
    counts = measure.pulses_per_window(table.time, table["v(on)"], 0.3 * rail, 0.7 * rail, [(START, STOP)])
    rig.printed("reverse_charge_pct", measure.reverse_charge_pct(table.time, current, START, STOP))
    rig.printed("ad_pulses", measure.worst_count(counts))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"ad_mismatch failed: {error}", file=sys.stderr)
        sys.exit(1)

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from enkflip import rig
from enkflip.blockparams import cpu_seconds, measure


def main():
    corner = rig.Corner()
    folder = corner.folder / "blocks"
    parameters = measure(corner, corner.vdd, folder)
    for name, value in parameters.items():
        rig.printed(name, value)
    rig.printed("block_cpu_s", cpu_seconds(folder), 4)


if __name__ == "__main__":
    rig.bench_main(main, "model_params")

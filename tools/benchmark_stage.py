"""Cost of a stage against its ngspice truth run"""

import argparse
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from onpole import cli, kit, ngspice, stage, truth  # noqa: E402

CASES = ROOT / "tests" / "cases" / "stages" / "development.json"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", default=str(CASES))
    parser.add_argument("--sample", action="store_true", help="only the CI sample of the stage set")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--build", default=str(ROOT / "build"), help="where the models are")
    arguments = parser.parse_args(argv)
    options = argparse.Namespace(cases=arguments.cases, sample=arguments.sample, name=None, corner=arguments.corner,
                                 build=arguments.build)

    # Build every stage of the set
    thresholds = kit.read_liberty_header(kit.liberty_path(arguments.corner)).thresholds
    chosen = cli.descriptions(options)
    models, designs = {}, {}
    built = [cli.stage_of(d, options, models, designs, thresholds) for d in chosen]
    print(f"{len(built)} stages from {arguments.cases}")

    # Integrate them as one batch
    started = time.perf_counter()
    results = stage.integrate([item for item, _, _ in built])
    onpole_seconds = (time.perf_counter() - started) / len(built)
    failed = sum(bool(result.failure) for result in results)
    print(f"onpole: {1e3 * onpole_seconds:.1f} ms a stage in one batch, {failed} failed")

    # Run each truth in a fresh folder, one worker, so that no cached result is read
    with tempfile.TemporaryDirectory() as scratch, ngspice.use_folder(Path(scratch) / "run"):
        started = time.perf_counter()
        for _, case, _ in built:
            truth.stage_truth(case, build=scratch)
        ngspice_seconds = (time.perf_counter() - started) / len(built)
    print(f"ngspice: {1e3 * ngspice_seconds:.1f} ms a stage, one run at a time")
    print(f"ngspice / onpole: {ngspice_seconds / onpole_seconds:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

# =====================================================================
#  drc.py : kit KLayout DRC, main rules, one line per violation
# =====================================================================
#
# Usage: $PYTHON_EXE layout/drc.py FILE.gds [--run-dir DIR] [--topcell NAME]
#
# Density and the kit's extra rule set are left out. Exit status is 0
# when clean, 1 on violations and 2 when the deck did not run.

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db
import klayout.rdb

# A report without these categories means the deck skipped the top metals
EXPECTED = ("TM1.a", "TM1.b", "TV2.a", "TV2.b", "TV2.c", "TV2.d", "TM2.a", "TM2.b")


def fail(message):
    print(f"drc: {message}", file=sys.stderr)
    sys.exit(2)


def deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    script = Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    if not script.is_file():
        fail(f"kit DRC runner not found: {script}")
    return script


def markers(report):
    database = klayout.rdb.ReportDatabase("drc")
    database.load(str(report))
    names = {c.rdb_id(): c.name() for c in database.each_category()}
    missing = [rule for rule in EXPECTED if rule not in names.values()]
    if missing:
        fail(f"{report.name} lacks the categories {' '.join(missing)}, so the deck did not run them")

    found = []
    for item in database.each_item():
        rule = names.get(item.category_id(), "?")
        box = klayout.db.DBox()
        for value in item.each_value():
            if value.is_edge_pair():
                box += value.edge_pair().bbox()
            elif value.is_polygon():
                box += value.polygon().bbox()
            elif value.is_box():
                box += value.box()
            elif value.is_edge():
                box += value.edge().bbox()
        found.append((rule, box))
    return found


def main():
    parser = argparse.ArgumentParser(description="kit DRC, main rules without density")
    parser.add_argument("gds")
    parser.add_argument("--run-dir")
    parser.add_argument("--topcell")
    options = parser.parse_args()

    layout = Path(options.gds)
    if not layout.is_file():
        fail(f"no such layout: {layout}")
    run_dir = Path(options.run_dir or Path("build/drc") / layout.stem)
    # clear only a folder that an earlier run made
    if run_dir.exists():
        if any(run_dir.iterdir()) and not (run_dir / "runner.log").is_file():
            fail(f"{run_dir} is not a DRC run folder, so it is left alone")
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    command = [sys.executable, str(deck()), f"--path={layout.resolve()}",
               f"--run_dir={run_dir.resolve()}", "--mp=1",
               "--no_density", "--disable_extra_rules"]
    if options.topcell:
        command.append(f"--topcell={options.topcell}")

    # The runner exits 1 on violations and on its own errors alike, so
    # the report file decides which one happened.
    start = time.monotonic()
    with open(run_dir / "runner.log", "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start

    reports = sorted(run_dir.glob("*_main.lyrdb"))
    if len(reports) != 1:
        tail = (run_dir / "runner.log").read_text(errors="replace").splitlines()[-15:]
        fail("kit DRC wrote no report\n" + "\n".join(tail))

    found = markers(reports[0])
    for rule, box in found:
        print(f"{rule} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    rules = sorted({rule for rule, _ in found})
    print(f"drc: {layout.name}: {len(found)} violations of {len(rules)} rules in {seconds:.1f} s"
          + (f" ({' '.join(rules)})" if rules else ""), file=sys.stderr)
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main()

# CI budget table
import json
import sys
from pathlib import Path


def read_run(folder: Path):
    steps = {}
    for line in (folder / "build" / "step_times.txt").read_text().splitlines():
        name, seconds = line.split()
        steps[name] = int(seconds)
    report = json.loads((folder / "build" / "signoff" / "cml" / "report.json").read_text())
    checks = {name: check["seconds"] for name, check in report["checks"].items()}
    junctions = None
    for item in report["checks"]["abutment"]["items"]:
        words = item["text"].split()
        if "junctions" in words:
            junctions = int(words[words.index("junctions") - 2])
    if junctions is None:
        raise ValueError(f"{folder}: the abutment check reports no junction count")
    return steps, checks, report["verdict"], junctions


def table(rows, header):
    widths = [max(len(str(row[column])) for row in rows + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(text).ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def main(eight: str, two: str, label: str):
    runs = [read_run(Path(eight)), read_run(Path(two))]
    steps = [[name, runs[0][0][name], runs[1][0].get(name, "")] for name in runs[0][0]]
    steps.append(["total", sum(runs[0][0].values()), sum(runs[1][0].values())])
    checks = [[name, f"{runs[0][1][name]:.1f}", f"{runs[1][1].get(name, 0):.1f}"] for name in runs[0][1]]
    print("CI budget\n=========\n")
    print(f"The figures below come from {label}. They were written by scripts/ci_budget.py from each run's "
          "build/step_times.txt and build/signoff/cml/report.json. The 2-core run was the same command under "
          "``taskset -c 0,1``.\n")
    print("CI must end within 60 minutes on 8 cores and within 120 minutes on 2 cores.\n")
    print("Steps of make check\n-------------------\n")
    print("Wall time in seconds.\n")
    print(table(steps, ["step", "8 cores", "2 cores"]) + "\n")
    print("Sign-off checks\n---------------\n")
    print(f"Wall time in seconds, as report.json gives it. Sign-off runs its checks side by side, so these times overlap and do not add up to the signoff step. Both runs ended {runs[0][2]} and {runs[1][2]}. "
          f"The abutment check covered {runs[0][3]} side-by-side junctions.\n")
    print(table(checks, ["check", "8 cores", "2 cores"]))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 scripts/ci_budget.py RUN_8_CORES RUN_2_CORES 'which runs'")
    main(*sys.argv[1:])

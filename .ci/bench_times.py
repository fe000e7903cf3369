import sys
from pathlib import Path


# A run folder holds the command line that signoff wrote for it, run.log.cmd for a deck and
# command.log.cmd for a command. Its wall time runs from its
# oldest file to its newest, so it leaves out the time that the run waited for a core.
def run_times(root):
    rows = []
    for command in sorted(Path(root).glob("**/spec/*/*/*.log.cmd")):
        if command.name not in ("run.log.cmd", "command.log.cmd"):
            continue
        folder = command.parent
        stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
        rows.append((folder.parent.name, folder.name, max(stamps) - min(stamps)))
    return rows


def main(root):
    rows = run_times(root)
    if not rows:
        print(f"bench times: no run folder under {root}", file=sys.stderr)
        return 1
    totals = {}
    for bench, run, seconds in rows:
        totals[bench] = max(totals.get(bench, 0.0), seconds)
        print(f"bench {bench} {run}: {seconds:.0f} s")
    for bench, seconds in sorted(totals.items()):
        print(f"bench {bench}, longest run: {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))

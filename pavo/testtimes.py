"""Print the time of each test and of each tier of the last pytest run (build/pytest_times.json,
written by tests/conftest.py): what `make test-times` shows after running the suite on 2
cores. Speed is printed, never asserted."""
import json
import sys

from . import BUILD

TIERS = ("gate", "sim", "signoff", "pex", "cace")


def main():
    path = BUILD / "pytest_times.json"
    if not path.exists():
        print(f"error: {path}: no timed pytest run (run `make test-times`)", file=sys.stderr)
        return 2
    d = json.loads(path.read_text())
    tests, fixtures = d["tests"], d["fixtures"]
    print(f"{'tier':<9}{'tests':>6}{'tests s':>10}{'fixtures s':>12}{'total s':>10}")
    grand = 0.0
    for tier in TIERS:
        ts = [t["s"] for t in tests if t["tier"] == tier]
        fs = [f["s"] for f in fixtures if f["tier"] == tier]
        grand += sum(ts) + sum(fs)
        print(f"{tier:<9}{len(ts):>6}{sum(ts):>10.1f}{sum(fs):>12.1f}{sum(ts) + sum(fs):>10.1f}")
    print(f"{'all':<9}{len(tests):>6}{'':>22}{grand:>10.1f}  ({grand / 60:.1f} min in pytest)")
    print("\nper block: its tests and its shared fixtures (the sign-off pool shared out by the chains' lengths)")
    names = sorted({t["block"] for t in tests if t.get("block")})
    print(f"{'block':<14}" + "".join(f"{tier:>9}" for tier in TIERS) + f"{'total s':>10}")
    for b in names:
        per = {tier: sum(t["s"] for t in tests if t.get("block") == b and t["tier"] == tier)
               + sum(f["s"] for f in fixtures if f.get("block") == b and f["tier"] == tier) for tier in TIERS}
        print(f"{b:<14}" + "".join(f"{per[tier]:>9.1f}" for tier in TIERS) + f"{sum(per.values()):>10.1f}")
    free = sum(t["s"] for t in tests if not t.get("block"))
    print(f"{'(no block)':<14}{free:>{9 * len(TIERS) + 10}.1f}")
    print("\nshared fixtures (once per block):")
    for f in sorted(fixtures, key=lambda f: -f["s"]):
        print(f"  {f['s']:8.1f} s  {f['tier']:<8} {f['fixture']}[{f.get('block')}]")
    print("\nevery test, dearest first (own time, shared fixtures apart):")
    for t in sorted(tests, key=lambda t: -t["s"]):
        print(f"  {t['s']:8.1f} s  {t['tier']:<8} {t['test']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

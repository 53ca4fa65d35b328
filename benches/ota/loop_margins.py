import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from coquill import loopgain  # noqa: E402


def main(argv):
    if len(argv) != 1:
        print("usage: python3 benches/ota/loop_margins.py FILE (wrdata of frequency and T)", file=sys.stderr)
        return 1
    try:
        record = loopgain.read_loop_gain(argv[0])
    except loopgain.LoopGainError as error:
        print(f"loop_margins: error: {error}", file=sys.stderr)
        return 1

    # The same reading as the biquad's loop rows: a void margin prints 0.
    result = loopgain.margins(*record)
    for note in result["notes"]:
        print(f"ota loop: {note}")
    print(f"pm_deg = {result['pm_deg']:.6g}")
    print(f"gm_db = {result['gm_db']:.6g}")
    if result["ugf_hz"] == result["ugf_hz"]:
        print(f"ugf_mhz = {result['ugf_hz'] / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

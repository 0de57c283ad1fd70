# ===========================================================================
# ota1_gain.py  Stage-1 OTA gain from two settled holds
# ===========================================================================
import sys

from bamvik import measure, results


def main():
    found = results.figures(results.run_folder() / "run.log")
    vout_1, verr_1, vout_2, verr_2 = results.need(found, "vout_1", "verr_1", "vout_2", "verr_2")
    gain = measure.gain_slope([vout_1, vout_2], [verr_1, verr_2])
    print(f"gain = {gain:.1f}")
    print(f"gain_db = {measure.to_db(gain):.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"ota1_gain: {error}", file=sys.stderr)
        sys.exit(1)

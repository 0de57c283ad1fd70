# ===========================================================================
# converter_sine.py  Code error of the converter sine
# ===========================================================================
import sys

from bamvik import measure, results, words

CONVERSIONS = 64
CYCLES = 7


def main():
    folder = results.run_folder()
    found = results.figures(folder / "run.log")
    first, period, supply = results.need(found, "read_first_s", "read_period_s", "supply_v")
    time, bits = results.wrdata(folder / "dout.txt", 11)
    codes = words.read_words(time, bits[:, :10], first, period, CONVERSIONS, supply)
    forced = words.read_words(time, bits[:, 10:], first, period, CONVERSIONS, supply)
    if forced.any():
        raise measure.MeasureError("words tagged as forced in a normal conversion")
    _, amplitude, offset = measure.sine_fit(codes, CYCLES)
    print("codes: " + " ".join(str(code) for code in codes))
    print(f"code_min = {codes.min()}")
    print(f"code_max = {codes.max()}")
    print(f"fit_amplitude_lsb = {amplitude:.3f}")
    print(f"fit_offset_lsb = {offset:.3f}")
    print(f"code_error_lsb = {measure.code_error(codes, CYCLES):.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"converter_sine: {error}", file=sys.stderr)
        sys.exit(1)

"""Image rejection and crosstalk of the pair from the pair_ac bench's two small-signal runs."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402

# Channels with nominal devices can match to the last digit, so the image and wanted
# terms and the leak are floored (206 dB either way, -240 dBc) to keep the figures finite.
TERM_FLOOR = 1e-20
LEAK_FLOOR = 1e-12


def image_rejection_db(gain_ratio, phase):
    """IRR in dB from the gain ratio g and the phase difference p (rad) of the two channels.

    10 log10((1 + 2 g cos p + g^2) / (1 - 2 g cos p + g^2)), with cos p = 1 - 2 sin^2(p/2)
    so that the image term keeps its digits near g = 1, p = 0.
    """
    if gain_ratio <= 0:
        raise measure.MeasureError(f"gain ratio {gain_ratio:.4g} is not positive")
    spread = 4 * gain_ratio * math.sin(phase / 2) ** 2
    wanted = (1 + gain_ratio) ** 2 - spread
    image = (1 - gain_ratio) ** 2 + spread
    return 10 * math.log10(max(wanted, TERM_FLOOR) / max(image, TERM_FLOOR))


def crosstalk_dbc(driven, quiet):
    """The quiet channel's output against the driven one's, in dBc."""
    if abs(driven) == 0:
        raise measure.MeasureError("the driven channel has no output")
    return 20 * math.log10(max(abs(quiet) / abs(driven), LEAK_FLOOR))


def transfer(path):
    """The driven channel's and the other channel's differential outputs, complex."""
    _, driven_re, driven_im, _, quiet_re, quiet_im = measure.read_columns(path, 6, least=1)
    return complex(driven_re[0], driven_im[0]), complex(quiet_re[0], quiet_im[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    zi, leak_q = transfer(os.path.join(folder, "pair_ac_i.txt"))
    zq, leak_i = transfer(os.path.join(folder, "pair_ac_q.txt"))
    ratio = zq / zi
    phase = math.atan2(ratio.imag, ratio.real)
    iq = crosstalk_dbc(zi, leak_q)
    qi = crosstalk_dbc(zq, leak_i)
    print(f"gain_error_pct = {(abs(ratio) - 1) * 100:.6g}")
    print(f"phase_diff_deg = {math.degrees(phase):.6g}")
    print(f"irr_db = {image_rejection_db(abs(ratio), phase):.6g}")
    print(f"xtalk_iq_dbc = {iq:.6g}")
    print(f"xtalk_qi_dbc = {qi:.6g}")
    print(f"xtalk_dbc = {max(iq, qi):.6g}")


if __name__ == "__main__":
    main()

"""VM distortion bench

The replica alone at a small code, 6 dB below the band's level and then
stepped to it on a whole period of the tone, in one transient.  The VM's
compression is a property of the corner, so it runs once a corner at the
nominal draw, outside the sign-off; the cancel bench's prediction is
linear.
"""

import sys

from delmix import model
from delmix.cancel_bench import bench_from_environment, run_command
from delmix.replica_bench import environment_code

# Magnitude on each axis, small enough that the TIAs stay linear at full
# level, and the lower level.  The response 20 dB down was too small to fit
# within a percent at reltol 1e-3.
STEPS = 2
BELOW_DB = 6.0


def distortion(bench, code):
    lower, upper = bench.two_level("compression", code, bench.replica_dbm, BELOW_DB)
    gain = model.full_level_compression(model.compression(lower, upper, 1.0), BELOW_DB)
    return {"compression_db": model.compression_db(gain), "gain_re": gain.real,
            "gain_im": gain.imag, "code_a": code[0], "code_b": code[1],
            "replica_dbm": bench.replica_dbm, "cpu_s": bench.cpu_seconds}


def main():
    def work():
        code = tuple(STEPS if value is None else value for value in
                     (environment_code("SIGNOFF_CODE_A"), environment_code("SIGNOFF_CODE_B")))
        return distortion(bench_from_environment(), code)
    return run_command("distortion", work)


if __name__ == "__main__":
    sys.exit(main())

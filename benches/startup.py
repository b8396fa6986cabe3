"""Start-up bench: vdd and en ramp from zero into the bias block and the oscillator, with no initial state."""

import sys

from benches import nglib, vco


def main():
    where = nglib.setup()
    for name, value in vco.start_up(where).items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

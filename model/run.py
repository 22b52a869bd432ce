"""The model bench: block runs at signoff's corner, then the model's figures.

With SIGNOFF_ARMS set, the run gives the THD at that level and supply; without it, the
PWM THD+N, the 384 kHz attenuation, the trim residual and yield, and the output noise.
Every figure is printed as name = value; a failed block run or a missing figure exits 1.
"""
import sys

from model.sim import BlockRunError, corner


def main():
    try:
        c = corner()
        figures = {}
        if c["arms"] is not None:
            from model import thd
            figures.update(thd.figures(c))
        else:
            from model import filt, noise, trim
            figures.update(noise.figures(c))
            figures.update(filt.figures(c, figures["noise_uvrms"]))
            figures.update(trim.figures(c))
    except (BlockRunError, ValueError, OSError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

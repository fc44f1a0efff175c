"""Output current noise with both cells on"""

import math

from .spice import ModelError


def parts(cells, with_bias, with_loop):
    """Noise power of each block at the output, from three nested .noise benches.

    Each bench adds one block in place of quiet sources: the cells alone, then
    the bias block through its gate filters, then the replica amplifier through
    the vbn filter. A part is the rise in output noise power that its block
    brings. The switches are held on, so these are .noise estimates and not
    the noise of the pumping macro. Derived here.
    """
    for name, value in (("cells", cells), ("cells and bias", with_bias), ("whole loop", with_loop)):
        if not value > 0 or not math.isfinite(value):
            raise ModelError(f"output noise of the {name} bench is {value}")
    return {"cells": cells ** 2, "bias": with_bias ** 2 - cells ** 2, "replica": with_loop ** 2 - with_bias ** 2}


def total(powers):
    """Parts summed in quadrature, as a density."""
    power = sum(powers.values())
    if power <= 0:
        raise ModelError("the noise parts sum to no power")
    return math.sqrt(power)


def density(power):
    """A signed part as a density, negative where a block lowers the noise."""
    return math.copysign(math.sqrt(abs(power)), power)

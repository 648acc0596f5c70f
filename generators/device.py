"""Device sizes shared by the generators, in um."""

import hdl21 as h


@h.paramclass
class Fet:
    w = h.Param(dtype=float, desc="total width")
    l = h.Param(dtype=float, desc="length")
    nf = h.Param(dtype=int, desc="fingers, each drawn and netlisted as its own device", default=1)


@h.paramclass
class Res:
    l = h.Param(dtype=float, desc="total body length of a 0.35 um wide xhigh_po")
    segments = h.Param(dtype=int, desc="straight pieces in series", default=1)


@h.paramclass
class Cap:
    w = h.Param(dtype=float, desc="MIM width")
    l = h.Param(dtype=float, desc="MIM length")

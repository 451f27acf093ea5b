"""Typed design of the master-slave tuning PLL (docs/pll_design.md).

Units as the filter design: pF, uA, um; frequencies in Hz, resistance in ohm.
Every field is validated on construction; a bad field raises DesignError naming the field,
the value and the allowed range.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

from ..design import DesignError, FilterDesign, _check

__all__ = ["PLLDesign", "DesignError"]


def _num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


@dataclass(frozen=True)
class PLLDesign:
    """Reference, loop and master/slave bias of the tuning PLL.

    section: the FilterDesign of the two master VCO sections (CM mode).
    slave:   the slave section: the section itself, renamed (default <name>_slave). The
             master is the slave's replica; a slave of other sizes is refused.
    split_master / split_slave: PMOS units of the bias splitter per master section and for
             the slave (their ratio is the master/slave mirror ratio; 16/16 = 1; 20/16:
             the ring runs slow by the inverting stage's lag, docs/pll_design.md).
    inv_r_ohm: load resistor of the VCO's inverting stage (AP2 current -> voltage);
             with the limiter pair it sets the small-signal loop gain (start-up margin).
    inv_bias: limit current of the inverting stage (its amplitude limit) as a fraction of IB.
    """
    f_ref_hz: float = 8e6
    divider: int = 1
    icp_ua: float = 20.0
    lf_r_ohm: float = 12e3
    lf_c1_pf: float = 80.0
    lf_c2_pf: float = 8.0
    split_master: int = 20
    split_slave: int = 16
    inv_r_ohm: float = 12e3
    inv_bias: float = 0.25
    section: FilterDesign = field(default_factory=lambda: FilterDesign(name="pllsec"))
    slave: FilterDesign | None = None

    def __post_init__(self) -> None:
        if self.slave is None:
            object.__setattr__(self, "slave", self.section.with_(name=f"{self.section.name}_slave"))
        self.validate()

    def validate(self) -> None:
        for f in ("f_ref_hz", "icp_ua", "lf_r_ohm", "lf_c1_pf", "lf_c2_pf", "inv_r_ohm",
                  "inv_bias"):
            _check(_num(getattr(self, f)), f, getattr(self, f), "a number")
        _check(1e6 <= self.f_ref_hz <= 20e6, "f_ref_hz", self.f_ref_hz,
               "1e6 .. 20e6 Hz (inside the sections' tuning range at every corner)")
        _check(self.divider == 1, "divider", self.divider, "1 (no divider: the VCO runs at f_ref)")
        _check(5 <= self.icp_ua <= 50, "icp_ua", self.icp_ua,
               "5 .. 50 uA (charge-pump mirrors sized for 20 uA)")
        _check(1e3 <= self.lf_r_ohm <= 100e3, "lf_r_ohm", self.lf_r_ohm, "1e3 .. 100e3 ohm")
        _check(1 <= self.lf_c1_pf <= 200, "lf_c1_pf", self.lf_c1_pf, "1 .. 200 pF (MIM area)")
        _check(0.1 <= self.lf_c2_pf <= self.lf_c1_pf / 4, "lf_c2_pf", self.lf_c2_pf,
               "0.1 pF .. lf_c1_pf/4 (C2 well below C1 for phase margin)")
        for f in ("split_master", "split_slave"):
            v = getattr(self, f)
            _check(isinstance(v, int) and 4 <= v <= 32, f, v, "an integer 4 .. 32 (PMOS units)")
        _check(self.split_master % 2 == 0, "split_master", self.split_master,
               "an even number (the limiter's bias IBI is split_master/2 units: IB/2)")
        _check(1e3 <= self.inv_r_ohm <= 20e3, "inv_r_ohm", self.inv_r_ohm,
               "1e3 .. 20e3 ohm (xhigh_po; its pole with the AP pin must stay >> f0)")
        _check(0.125 <= self.inv_bias <= 1.0 and (self.inv_bias * 8).is_integer(), "inv_bias",
               self.inv_bias, "0.125 .. 1 in steps of 0.125 (fraction of IB)")
        for f in ("section", "slave"):
            d = getattr(self, f)
            _check(isinstance(d, FilterDesign), f, d, "a FilterDesign")
            _check(d.mode == "CM", f"{f}.mode", d.mode, "CM (current-mode AP section)")
        _check(self.slave.name != self.section.name, "slave.name", self.slave.name,
               f"a name other than the section's ({self.section.name})")
        _check(self.slave.with_(name=self.section.name) == self.section, "slave",
               self.slave.name, f"the section {self.section.name} itself, renamed (a replica)")

    @property
    def ms_ratio(self) -> float:
        """Master/slave bias ratio of the splitter."""
        return self.split_master / self.split_slave

    def with_(self, **changes) -> "PLLDesign":
        return replace(self, **changes)

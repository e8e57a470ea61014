"""Bias block devices."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Budget:
    """One device of a block with its kit device, drain current in A, L in um, gm/ID and |Vds| in V."""

    name: str
    device: str
    current: float
    length: float
    gm_id: float
    vds: float
    role: str


# List the starting budgets of fe_bias around a PTAT core of 5 uA a branch.
# The Vds values are first estimates at tt that hold at every corner, until the
# operating-point bench of fe_bias gives its own. The nfet mirrors run at gm/ID 11,
# because at 10 their 5 uA needs W 2.26 um at L 2 um, narrower than two 1.2 um fingers.
DEVICES = (
    Budget("core_source", "pfet_01v8", 5e-6, 2.0, 10, 0.8,
           "pfet current source of each core branch, long for output resistance"),
    Budget("amplifier_input", "nfet_01v8_lvt", 2.5e-6, 2.0, 15, 0.6,
           "one side of the loop amplifier's input pair, half of a 5 uA tail"),
    Budget("mirror", "nfet_01v8", 5e-6, 2.0, 11, 0.3,
           "lower device of each cascoded nfet mirror"),
    Budget("mirror_cascode", "nfet_01v8", 5e-6, 2.0, 11, 0.5,
           "cascode device of each cascoded nfet mirror"),
)

import contextlib
import math

from anthill_sizer.sizing import devices
from anthill_sizer.sizing.devices import DesignError, Mos, Resistor

MIRROR_RATIO = 4
SENSE_RATIO = 8
STARTUP_LEAK = 0.01
RESISTOR_W_UM = 0.5
SEGMENT_MAX_UM = 20.0
PMOS_GM_ID = 8.0
PMOS_L_UM = 2.0
CURRENT_LOW, CURRENT_HIGH = 1e-8, 1e-4
GUESS_V, GUESS_SPAN = 0.08, math.log(4)
SECANT_STEPS = 12


def resistor(name: str, role: str, plus: str, minus: str, ohm: float, passives, corner: str,
             width_um: float = RESISTOR_W_UM) -> Resistor:
    """An rppd of width_um in as few segments of at most SEGMENT_MAX_UM as give ohm at corner."""
    for bends in range(0, 40):
        try:
            length = passives.rppd_length_um(corner, ohm, width_um, bends)
        except ValueError as error:
            raise DesignError(f"{name}: {error}") from None
        if length <= SEGMENT_MAX_UM:
            return Resistor(name, role, plus, minus, "VSS", width_um, round(length, 2), bends)
    raise DesignError(f"{name}: {ohm:.4g} ohm needs more than 40 bends")


def size(nmos, pmos, unit: Mos, unit_current: float, vdd: float, passives, corner: str,
         pmos_gm_id: float = PMOS_GM_ID, pmos_finger_um: float = 1.0) -> list:
    """The constant-gm reference: MB1 a diode of the unit's fingers at unit_current each, MB2 the same
    MIRROR_RATIO times, RB between MB2's source and VSS, the PMOS mirror on top, and a start-up branch."""
    reference = Mos("MB1", "nmos", "reference diode", "NBIAS", "NBIAS", "VSS", "VSS",
                    unit.finger_w_um, unit.l_um, unit.ng)
    wide = Mos("MB2", "nmos", "reference", "PBIAS", "NBIAS", "NR", "VSS",
               unit.finger_w_um, unit.l_um, unit.ng, MIRROR_RATIO)
    current = unit_current * unit.ng

    # pmos mirror at a moderate gm/ID
    probe = Mos("MB4", "pmos", "reference mirror diode", "PBIAS", "PBIAS", "VDD", "VDD", pmos_finger_um, PMOS_L_UM, 1)
    vsg = pmos.vgs_for_gm_id(pmos_gm_id, pmos_finger_um, PMOS_L_UM, 0.5, 0.0)
    per_finger = devices.current(pmos, probe, vsg, vsg)
    fingers = max(1, round(current / per_finger))
    diode = Mos("MB4", "pmos", "reference mirror diode", "PBIAS", "PBIAS", "VDD", "VDD", pmos_finger_um, PMOS_L_UM,
                fingers)
    mirror = Mos("MB3", "pmos", "reference mirror", "NBIAS", "PBIAS", "VDD", "VDD", pmos_finger_um, PMOS_L_UM,
                 fingers)

    # resistor that sets the current at this corner
    gate = devices.vgs_for(nmos, reference, current)
    pbias = vdd - devices.vgs_for(pmos, diode, current)

    def excess(ohm):
        drop = current * ohm
        return gate - drop - devices.vgs_for(nmos, wide, current, vds=pbias - drop, vsb=drop)

    ohm = devices.root(excess, 1.0, (gate - 0.01) / current, tolerance=1e-3)
    resistance = resistor("RB", "reference resistor", "NR", "VSS", ohm, passives, corner)

    # MS2 mirrors MB1 SENSE_RATIO times, so that once the reference runs it outpulls the weak MS1 at every
    # corner and holds MS3 off; a sense device in weak inversion of its own did not at ff
    startup = [
        Mos("MS1", "pmos", "start-up pull-up", "ST", "VSS", "VDD", "VDD", 0.15, 10.0, 1),
        Mos("MS2", "nmos", "start-up sense", "ST", "NBIAS", "VSS", "VSS", unit.finger_w_um, unit.l_um,
            unit.ng * SENSE_RATIO),
        Mos("MS3", "nmos", "start-up kick", "PBIAS", "ST", "VSS", "VSS", 0.3, 1.0, 1),
    ]
    return [reference, wide, mirror, diode, resistance] + startup


def secant(function, low: float, high: float, tolerance: float = 1e-6, count: int = SECANT_STEPS) -> float:
    """A zero by secant steps from the two ends of a bracket that must hold a sign change; a step that leaves
    the bracket or a count run out is a DesignError, and the caller falls back to a bracketing search."""
    f_low, f_high = function(low), function(high)
    if (f_low > 0) == (f_high > 0):
        raise DesignError(f"no sign change between {low:.4g} and {high:.4g}")
    a, f_a, b, f_b = low, f_low, high, f_high
    for _ in range(count):
        following = b - f_b * (b - a) / (f_b - f_a)
        if not low <= following <= high:
            break
        if abs(following - b) < tolerance:
            return following
        a, f_a, b, f_b = b, f_b, following, function(following)
    raise DesignError(f"secant steps left the bracket {low:.4g} to {high:.4g} or ran out")


def solve(nmos, pmos, parts: dict, ohm: float, vdd: float) -> dict:
    """The reference's operating point: MB2's current found where the loop closes, MB1's from the PMOS
    mirror at its own drain voltage."""
    reference, wide, mirror, diode = parts["MB1"], parts["MB2"], parts["MB3"], parts["MB4"]

    def state(current):
        pbias = vdd - devices.vgs_for(pmos, diode, current)
        drop = current * ohm

        # MB1 takes MB3's current, which depends on NBIAS through MB3's VDS; three passes settle it
        mirrored = current
        for _ in range(3):
            gate = devices.vgs_for(nmos, reference, mirrored)
            mirrored = devices.current(pmos, mirror, vdd - pbias, vdd - gate)
        wide_gate = devices.vgs_for(nmos, wide, current, vds=pbias - drop, vsb=drop)
        return gate - drop - wide_gate, dict(ib=current, ib_mirror=mirrored, nbias=gate, pbias=pbias, nr=drop)

    # MB2's current, solved in its logarithm
    # The first bracket lies about a few thermal voltages across RB, where the reference settles at every
    # corner; it saves most of the look-ups of a search, and the whole range below the highest current that
    # the devices carry is the fallback.
    logarithm = None
    guess = math.log(GUESS_V / ohm)
    with contextlib.suppress(DesignError):
        logarithm = secant(lambda value: state(math.exp(value))[0], guess - GUESS_SPAN, guess + GUESS_SPAN)
    if logarithm is None:
        high = math.log(CURRENT_HIGH)
        while True:
            try:
                state(math.exp(high))
                break
            except DesignError:
                high -= math.log(2)
                if high < math.log(CURRENT_LOW):
                    raise DesignError("bias: the reference carries no current between 10 nA and 100 uA") from None
        try:
            logarithm = devices.root(lambda value: state(math.exp(value))[0], math.log(CURRENT_LOW), high,
                                     tolerance=1e-6)
        except DesignError as error:
            raise DesignError(f"bias: no operating point between 10 nA and 100 uA ({error})") from None
    result = state(math.exp(logarithm))[1]

    # start-up branch: MS1 against MS2 at NBIAS
    pull, sense = parts["MS1"], parts["MS2"]
    result["st"] = devices.root(
        lambda v: devices.current(pmos, pull, vdd, vdd - v) - devices.current(nmos, sense, result["nbias"], v),
        0.0, vdd, tolerance=1e-6)
    result["istart"] = devices.current(pmos, pull, vdd, vdd - result["st"])
    leak = devices.current(nmos, parts["MS3"], result["st"], result["pbias"])
    if leak > STARTUP_LEAK * result["ib"]:
        raise DesignError(f"MS3: the start-up stays on, {leak * 1e9:.3g} nA into PBIAS against "
                          f"{result['ib'] * 1e6:.3g} uA in the reference")
    return result

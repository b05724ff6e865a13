import math


BOLTZMANN = 1.380649e-23
NOISE_HZ = 1e5
# the pair's channel-noise factor, below any it reaches in weak or moderate inversion, so that the bound
# on gm1 stays below what a real pair needs
GAMMA_LEAST = 0.5
# gm/ID of the input pair's NMOS is read at these gate voltages, below and through moderate inversion
WEAK_VGS = (0.1, 0.15, 0.2, 0.25)


def feedback_ohm(passives, corner, rf) -> float:
    return passives.rppd_ohm(corner.passives, rf.w_um, rf.l_um, rf.b) / rf.m


def source_admittance(source, hertz: float) -> complex:
    s = 2j * math.pi * hertz
    impedance = 1 / (s * source.cp_f) + 1 / (1 / source.rl_ohm + s * source.cl_f)
    return 1 / impedance


def largest_gm_id(table) -> float:
    """The largest gm/ID that the NMOS table gives at long L, the pair's best case."""
    return max(table.at("gm_id", w_um=5.0, l_um=10.0, vgs=vgs, vds=0.5, vsb=0.0) for vgs in WEAK_VGS)


def unmeetable(spec, corners: dict, source, passives, rf, stage_ratio: float) -> list:
    """(row, reason) for each row that no op-amp can meet with this feedback resistor and source: Rf's own
    noise against the noise limit, Rf's spread against the transimpedance window, and the current that the
    noise row's gm1 costs against the supply limit."""
    found = []
    ohms = {name: feedback_ohm(passives, corner, rf) for name, corner in corners.items()}

    # rf's own thermal noise
    noise = spec.rows.get("input_noise")
    room = {}
    if noise is not None and noise.maximum is not None:
        limit = (noise.maximum - spec.margin("input_noise", noise.maximum)) * 1e-12
        for name, corner in corners.items():
            floor = math.sqrt(4 * BOLTZMANN * (corner.temp + 273.15) / ohms[name])
            room[name] = limit ** 2 - floor ** 2
            if room[name] <= 0:
                found.append(("input_noise", f"Rf's own thermal noise is {floor * 1e12:.3g} pA/rtHz at {name}, "
                                             f"not under {limit * 1e12:.3g} pA/rtHz, the max less its margin"))
                break

    # rf's spread against the window
    zt = spec.rows.get("transimpedance")
    if zt is not None and zt.minimum is not None and zt.maximum is not None:
        low = (zt.minimum + spec.margin("transimpedance", zt.minimum)) * 1e3
        high = (zt.maximum - spec.margin("transimpedance", zt.maximum)) * 1e3
        spread = max(ohms.values()) / min(ohms.values())
        if spread > high / low:
            found.append(("transimpedance", f"Rf spreads by {spread:.3g} over the corners, {min(ohms.values()) / 1e3:.4g} "
                                            f"to {max(ohms.values()) / 1e3:.4g} kOhm, and Zt at 10 kHz with it, more "
                                            f"than the {high / low:.3g} between the bounds less their margins"))

    # the current that the noise row's gm1 costs
    supply = spec.rows.get("supply_current")
    if supply is not None and supply.maximum is not None and room and all(value > 0 for value in room.values()):
        limit = (supply.maximum - spec.margin("supply_current", supply.maximum)) * 1e-6
        for name, corner in corners.items():
            admittance = abs(source_admittance(source, NOISE_HZ) + 1 / ohms[name])
            temperature = corner.temp + 273.15
            gm1 = 8 * BOLTZMANN * temperature * GAMMA_LEAST * admittance ** 2 / room[name]
            least = gm1 / largest_gm_id(corner.nmos) * (2 + stage_ratio)
            if least > limit:
                found.append(("supply_current",
                              f"the noise row needs gm1 of at least {gm1 * 1e6:.3g} uS at {name}, which at the "
                              f"largest gm/ID of its tables, {largest_gm_id(corner.nmos):.3g} /V, draws at least "
                              f"{least * 1e6:.3g} uA in the pair and second stage, not under {limit * 1e6:.3g} uA"))
                break
    return found


def noise_gm(spec, corners: dict, source, passives, rf) -> float:
    """The least gm1 that the noise row allows at any corner, the scale of the pair's bias current."""
    noise = spec.rows.get("input_noise")
    if noise is None or noise.maximum is None:
        return 0.0
    limit = (noise.maximum - spec.margin("input_noise", noise.maximum)) * 1e-12
    least = 0.0
    for name, corner in corners.items():
        ohm = feedback_ohm(passives, corner, rf)
        temperature = corner.temp + 273.15
        room = limit ** 2 - 4 * BOLTZMANN * temperature / ohm
        if room <= 0:
            continue
        admittance = abs(source_admittance(source, NOISE_HZ) + 1 / ohm)
        least = max(least, 8 * BOLTZMANN * temperature * GAMMA_LEAST * admittance ** 2 / room)
    return least

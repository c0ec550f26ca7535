import json
from pathlib import Path

from .kits import get_kit


class SizingError(ValueError):
    pass


CELL_RATIO_MIN = 1.5  # pull-down over access, by W/L
PULL_UP_RATIO_MAX = 1.0  # pull-up over access, by W/L

ROLES = {
    "bitcell": {"pd": "cell_n", "ac": "cell_n", "pu": "cell_p"},
    "lcdrv": {
        "mna": "stack",
        "mnb": "stack",
        "mpl": "vddh_p",
        "mpy": "vddh_p",
        "inv1n": "vddh_n",
        "inv1p": "vddh_p",
        "inv2n": "vddh_n",
        "inv2p": "vddh_p",
        "inv3n": "vddh_n",
        "inv3p": "vddh_p",
    },
    "predecoder": {
        "ainv_n": "vddl_n",
        "ainv_p": "vddl_p",
        "nand_n": "vddl_n",
        "nand_p": "vddl_p",
        "inv_n": "vddl_n",
        "inv_p": "vddl_p",
    },
    "replica": {"mpr": "vddh_p", "decap": "vddh_p"},
    "bench": {"inv_n": "vddl_n", "inv_p": "vddl_p"},
}
DECAP_RATIO = 20  # VBIAS decoupling over the gate area of the sixteen MPL
WORDS = 16


def load(path, kit_name):
    """Read and check a sizing file; every problem raises SizingError."""
    path = Path(path)
    kit = get_kit(kit_name)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read the sizing file ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not valid JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(data, dict):
        raise SizingError(f"{path}: the top level must be an object")
    if not isinstance(data.get("source"), str) or not data["source"].strip():
        raise SizingError(f"{path}: a 'source' field must say where the sizing came from")
    if data.get("kit") != kit.name:
        raise SizingError(f"{path}: written for kit '{data.get('kit')}', not '{kit.name}'")

    for cell, devices in ROLES.items():
        block = data.get(cell)
        if not isinstance(block, dict):
            raise SizingError(f"{path}: no '{cell}' section")
        for name, role in devices.items():
            entry = block.get(name)
            if not isinstance(entry, dict):
                raise SizingError(f"{path}: {cell}.{name} is missing")
            device = kit.device(role)
            w, l, fingers = entry.get("w"), entry.get("l"), entry.get("fingers")
            for key, value in (("w", w), ("l", l)):
                if not isinstance(value, (int, float)) or isinstance(value, bool):
                    raise SizingError(f"{path}: {cell}.{name}.{key} must be a number")
            if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
                raise SizingError(f"{path}: {cell}.{name}.fingers must be a whole number of at least 1")
            if w < device.min_w - 1e-9:
                raise SizingError(f"{path}: {cell}.{name}.w = {w} um is below the {device.model} minimum of {device.min_w} um")
            if l < device.min_l - 1e-9:
                raise SizingError(f"{path}: {cell}.{name}.l = {l} um is below the {device.model} minimum of {device.min_l} um")
    cell = data["bitcell"]
    strength = {name: cell[name]["w"] * cell[name]["fingers"] / cell[name]["l"] for name in ("pd", "ac", "pu")}
    if strength["pd"] < CELL_RATIO_MIN * strength["ac"] - 1e-9:
        raise SizingError(f"{path}: bit cell ratio {strength['pd'] / strength['ac']:.3f} is below {CELL_RATIO_MIN}")
    if strength["pu"] > PULL_UP_RATIO_MAX * strength["ac"] + 1e-9:
        raise SizingError(f"{path}: bit cell pull-up ratio {strength['pu'] / strength['ac']:.3f} is above {PULL_UP_RATIO_MAX}")

    stack = data["lcdrv"]
    if stack["mna"]["fingers"] != stack["mnb"]["fingers"]:
        raise SizingError(f"{path}: lcdrv.mna and lcdrv.mnb must have the same finger count, one series chain each")
    check_replica(path, data)
    return data


def gate_area(entry):
    return entry["w"] * entry["l"] * entry["fingers"]


def check_replica(path, data):
    replica, load = data["replica"], data["lcdrv"]["mpl"]
    chains = replica.get("chains")
    if not isinstance(chains, int) or isinstance(chains, bool) or chains < 1:
        raise SizingError(f"{path}: replica.chains must be a whole number of at least 1")
    if chains > data["lcdrv"]["mna"]["fingers"]:
        raise SizingError(f"{path}: replica.chains = {chains} is more than the stack's {data['lcdrv']['mna']['fingers']}")
    mpr = replica["mpr"]
    if (mpr["w"], mpr["l"]) != (load["w"], load["l"]):
        raise SizingError(f"{path}: replica.mpr must use MPL's finger ({load['w']} / {load['l']} um), so that MPL mirrors it")
    need = DECAP_RATIO * WORDS * gate_area(load)
    if gate_area(replica["decap"]) < need - 1e-9:
        raise SizingError(f"{path}: VBIAS decoupling of {gate_area(replica['decap']):.1f} um2 is under "
                          f"{DECAP_RATIO} times the sixteen MPL gates ({need:.1f} um2)")


def ratio_k(data):
    """k = I(stack) / I(MPL) as the mirror sets it: s times MPR's fingers over MPL's."""
    lcdrv, replica = data["lcdrv"], data["replica"]
    return lcdrv["mna"]["fingers"] / replica["chains"] * replica["mpr"]["fingers"] / lcdrv["mpl"]["fingers"]

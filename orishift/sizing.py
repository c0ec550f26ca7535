import json
from pathlib import Path

from .kits import get_kit


class SizingError(ValueError):
    pass


CELL_RATIO_MIN = 1.5  # pull-down over access, by W/L
PULL_UP_RATIO_MAX = 1.0  # pull-up over access, by W/L

ROLES = {
    "bitcell": {"pd": "cell_n", "ac": "cell_n", "pu": "cell_p"},
    "addrconv": {
        "mna": "stack",
        "mpl": "vddh_p",
        "mpy": "vddh_p",
        "inv1n": "vddh_n",
        "inv1p": "vddh_p",
        "inv2n": "vddh_n",
        "inv2p": "vddh_p",
    },
    "lcdrv": {"nandn": "vddh_n", "nandp": "vddh_p", "drvn": "vddh_n", "drvp": "vddh_p"},
    "enconv": {
        "mne": "stack",
        "mple": "vddh_p",
        "mnre": "stack",
        "mpre": "vddh_p",
        "decap": "vddh_p",
        "inv1n": "vddh_n",
        "inv1p": "vddh_p",
        "buf1n": "vddh_n",
        "buf1p": "vddh_p",
        "buf2n": "vddh_n",
        "buf2p": "vddh_p",
    },
    "predecoder": {"nand_n": "vddh_n", "nand_p": "vddh_p", "inv_n": "vddh_n", "inv_p": "vddh_p"},
    "replica": {"mnr": "stack", "mpr": "vddh_p", "decap": "vddh_p"},
    "bench": {"inv_n": "vddl_n", "inv_p": "vddl_p"},
    "periphery": {
        "pre_p": "vddh_p",
        "eq_p": "vddh_p",
        "prein_n": "vddl_n",
        "prein_p": "vddl_p",
        "webuf1_n": "vddl_n",
        "webuf1_p": "vddl_p",
        "webuf2_n": "vddl_n",
        "webuf2_p": "vddl_p",
        "wr_n": "stack",
        "din_n": "vddl_n",
        "din_p": "vddl_p",
        "rd_n": "vddh_n",
        "rd_p": "vddh_p",
        "qo_n": "vddl_n",
        "qo_p": "vddl_p",
    },
}
DECAP_RATIO = 25  # bias-line decoupling over the gate area of the loads it feeds
WORDS = 16
BITS = 4  # address converters on VBIAS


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

    check_replica(path, data)
    return data


def gate_area(entry):
    return entry["w"] * entry["l"] * entry["fingers"]


def check_mirror(path, name, diode, load, decap, loads):
    """A bias line's diode must use its loads' finger, come in an even count, and carry enough decoupling."""
    if (diode["w"], diode["l"]) != (load["w"], load["l"]):
        raise SizingError(f"{path}: {name} diode must use its load's finger ({load['w']} / {load['l']} um), so that the load mirrors it")
    if diode["fingers"] % 2:
        raise SizingError(f"{path}: {name} diode has {diode['fingers']} fingers; an even count keeps half of it a whole device")
    need = DECAP_RATIO * loads * gate_area(load)
    if gate_area(decap) < need - 1e-9:
        raise SizingError(f"{path}: {name} decoupling of {gate_area(decap):.1f} um2 is under "
                          f"{DECAP_RATIO} times the {loads} load gates ({need:.1f} um2)")


def check_replica(path, data):
    replica, conv, enable = data["replica"], data["addrconv"], data["enconv"]
    check_mirror(path, "VBIAS", replica["mpr"], conv["mpl"], replica["decap"], BITS)
    check_mirror(path, "VBIASE", enable["mpre"], enable["mple"], enable["decap"], 1)
    for block, device, reference in (("replica", "mnr", conv["mna"]), ("enconv", "mnre", enable["mne"])):
        entry = data[block][device]
        if (entry["w"], entry["l"]) != (reference["w"], reference["l"]):
            raise SizingError(f"{path}: {block}.{device} must use the input device's finger, so that it replicates it")
        if entry["fingers"] > reference["fingers"]:
            raise SizingError(f"{path}: {block}.{device} has more fingers than the input device it replicates")


def mirror_ratio(input_fingers, replica_fingers, diode_fingers, load_fingers):
    """k = I(input) / I(load) as a replica mirror sets it, from finger counts."""
    return input_fingers / replica_fingers * diode_fingers / load_fingers


def ratio_k(data):
    """k of the address converters in a sizing file."""
    conv, replica = data["addrconv"], data["replica"]
    return mirror_ratio(conv["mna"]["fingers"], replica["mnr"]["fingers"], replica["mpr"]["fingers"], conv["mpl"]["fingers"])


def ratio_k_enable(data):
    """k of the enable converter in a sizing file."""
    enable = data["enconv"]
    return mirror_ratio(enable["mne"]["fingers"], enable["mnre"]["fingers"], enable["mpre"]["fingers"], enable["mple"]["fingers"])

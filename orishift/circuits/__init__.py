from .addrconv import addrconv
from .bitcell import bitcell
from .enconv import enconv
from .inbuf import inbuf
from .lcdrv import lcdrv
from .predecoder import predecoder
from .reference import reference
from .replica import replica
from .row16 import row16
from .rowdec import rowdec

GENERATORS = {
    "bitcell": bitcell,
    "lcdrv": lcdrv,
    "enconv": enconv,
    "addrconv": addrconv,
    "row16": row16,
    "predecoder": predecoder,
    "replica": replica,
    "rowdec": rowdec,
    "reference": reference,
    "inbuf": inbuf,
}

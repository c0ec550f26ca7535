from .addrconv import addrconv
from .bitcell import bitcell
from .colperiph import colperiph
from .column import column
from .enconv import enconv
from .inbuf import inbuf
from .lcdrv import lcdrv
from .predecoder import predecoder
from .reference import reference
from .rf16x16 import rf16x16
from .replica import replica
from .row16 import row16
from .rowdec import rowdec, rowdec_rc

GENERATORS = {
    "bitcell": bitcell,
    "lcdrv": lcdrv,
    "enconv": enconv,
    "addrconv": addrconv,
    "row16": row16,
    "predecoder": predecoder,
    "replica": replica,
    "rowdec": rowdec,
    "rowdec_rc": rowdec_rc,
    "column": column,
    "colperiph": colperiph,
    "rf16x16": rf16x16,
    "reference": reference,
    "inbuf": inbuf,
}

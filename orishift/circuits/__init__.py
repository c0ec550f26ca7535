from .bitcell import bitcell
from .lcdrv import lcdrv
from .row16 import row16

GENERATORS = {"bitcell": bitcell, "lcdrv": lcdrv, "row16": row16}

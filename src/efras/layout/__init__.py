"""Layout generators, one module per cell."""

from . import isolo, lsdn

GENERATORS = {
    "ISOLO_X1": isolo.build,
    "LSDN_X1": lsdn.build,
}

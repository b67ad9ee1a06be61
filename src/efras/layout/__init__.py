"""Layout generators, one module per cell."""

from . import crsabl, isolo, lsdn, sabl

GENERATORS = {
    "CRSABL_AND2": crsabl.build_crsabl_and2,
    "ISOLO_X1": isolo.build,
    "LSDN_X1": lsdn.build,
    "SABL_AND2": sabl.build_sabl_and2,
}

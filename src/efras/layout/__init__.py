"""Layout generators, one module per cell."""

from . import crsabl, isolo, lsdn, lsup, sabl

GENERATORS = {
    "CRSABL_AND2": crsabl.build_crsabl_and2,
    "ISOLO_X1": isolo.build,
    "LSDN_X1": lsdn.build,
    "LSUP_X1": lsup.build,
    "SABL_AND2": sabl.build_sabl_and2,
}

"""Efras: SABL and CRSABL cell library for IHP SG13G2."""

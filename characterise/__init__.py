"""Liberty timing views of the CML cells, characterised with ngspice on extracted netlists."""

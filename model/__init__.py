"""Error and noise model of the charge-pump macro"""

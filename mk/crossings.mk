# Crossings of the corner ranges, run outside CI

.PHONY: crossings
crossings: all
	signoff run signoff/crossings/chargepump_crossings.toml

# diodes alone, with a margin, so that detailed routing seldom leaves an antenna. each repair after detailed
# routing costs another routing pass with its own pin access (about 130 CPU-s), and jumpers are not used
# because the detailed router need not keep the global route's layers.
repair_antennas -diode_only -ratio_margin 50 -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
check_placement -verbose
check_antennas

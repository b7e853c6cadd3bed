# Written by hakdropsizer wiring from Magic's resistance extraction of dldo_switches.gds
dict create drain_ohm 239.98 source_ohm 276.44 w 1.620 l 1.000 hand_drain_ohm 191.50 hand_source_ohm 189.33

# Provisional sizes of the pair and mirror tiles until the CDBA is sized
set primitive(pair_fingers) 4 ;# fingers of each device of the ABBA pair, even
set primitive(mirror_unit) 2 ;# fingers of the mirror's diode, even
set primitive(mirror_ratio) 4 ;# output fingers over diode fingers, 1 to 4

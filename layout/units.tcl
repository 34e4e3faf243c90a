# LAYOUT UNITS
# Each entry draws a schematic device of size {w l m} as m times the given
# count of units, each w / count wide, so that a pair can be cross-coupled.
# Devices not listed are drawn as m units of width w.
set layout_units {
    xa1 2
    xa2 2
    xa3 2
    xa4 2
    xa5 2
    xa6 2
}

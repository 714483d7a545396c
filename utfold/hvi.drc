# HVI enclosure of diff and tap

source($input, $top)
report("HVI enclosure of diff and tap", $report)

hvi = input(75, 20)
difftap = input(65, 20) + input(65, 44)

# diff/tap.22 of the kit's periphery rules
hvi.enclosing(difftap, 0.18.um, euclidian).output("diff/tap.22", "min. enclosure of diff and tap by hvi: 0.18 um")

# every device of the library is thick-oxide, so no diff or tap may lie outside hvi
difftap.not(hvi).output("outside hvi", "diff or tap outside hvi")

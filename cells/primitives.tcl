# Primitive sizes

# Array sizes signed off in the primitives configuration
# The W 13.875 um unit is the widest that its row's tap keeps within
# latch-up reach.
set primitives {}
foreach device {nfet_01v8 pfet_01v8} {
    foreach {parallel series} {1 1  7 2  28 1  1 8  4 4  8 8} {
        lappend primitives [list array -device $device -parallel $parallel -series $series -w 2 -l 1]
    }
    lappend primitives [list array -device $device -parallel 1 -series 1 -w 0.42 -l 0.15]
    lappend primitives [list array -device $device -parallel 2 -series 2 -w 0.5 -l 4]
    lappend primitives [list array -device $device -parallel 1 -series 1 -w 13.875 -l 0.15]
    lappend primitives [list array -device $device -parallel 7 -series 2 -w 2 -l 1 -ring 1]
}

# Mirror sizes at 1:8, 1:1 and 1:64, each in its guard ring
foreach device {nfet_01v8 pfet_01v8} {
    foreach {input output} {{28 1} {7 2}  {4 1} {4 1}  {8 1} {1 8}} {
        lappend primitives [list mirror -device $device -input $input -output $output -w 2 -l 1]
    }
}

# Pair sizes from one unit of each side in each row to the size of Gm1
foreach device {nfet_01v8 pfet_01v8} {
    foreach {units width length} {2 2 1  4 2 1  4 10 10} {
        lappend primitives [list pair -device $device -units $units -w $width -l $length]
    }
}

# MIM arrays at the smallest unit, 1:8, the oscillator's 1:1 loads and C2
# The 1:1 pair holds about 6 pF a side and the single capacitor about 50 pF.
foreach {counts width} {{2 2} 2  {1 8} 20  {8 8} 19.2  {64} 19.6} {
    lappend primitives [list capmim -counts $counts -w $width -l $width]
}

# Resistor strings of the biases, at the narrowest width
# 100 kOhm, 2.7 MOhm for a 20 nA PTAT branch with ln 8, and 20 MOhm for the
# oscillator's feedback.
foreach resistance {100000 2700000 20000000} {
    lappend primitives [list resistor -r $resistance -w 0.35]
}

# The 1:8 pnp array of W3p40 devices
lappend primitives [list pnp -device pnp_05v5_W3p40L3p40]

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

# The 1:8 pnp array of W3p40 devices
lappend primitives [list pnp -device pnp_05v5_W3p40L3p40]

# Primitive sizes

# Array sizes signed off in the primitives configuration
set primitives {}
foreach device {nfet_01v8 pfet_01v8} {
    foreach {parallel series} {1 1  7 2  28 1  1 8  4 4  8 8} {
        lappend primitives [list array -device $device -parallel $parallel -series $series -w 2 -l 1]
    }
    lappend primitives [list array -device $device -parallel 1 -series 1 -w 0.42 -l 0.15]
    lappend primitives [list array -device $device -parallel 2 -series 2 -w 0.5 -l 4]
}

# Mirror sizes at 1:8, 1:1 and 1:64
foreach device {nfet_01v8 pfet_01v8} {
    foreach {input output} {{28 1} {7 2}  {4 1} {4 1}  {8 1} {1 8}} {
        lappend primitives [list mirror -device $device -input $input -output $output -w 2 -l 1]
    }
}

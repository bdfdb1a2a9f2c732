# Primitive sizes

# Array sizes signed off in the primitives configuration
set primitives {
    {array -device nfet_01v8 -parallel 1 -series 1 -w 1 -l 1}
    {array -device nfet_01v8 -parallel 7 -series 2 -w 1 -l 1}
    {array -device pfet_01v8 -parallel 7 -series 2 -w 1 -l 1}
}

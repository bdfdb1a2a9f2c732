# Runner case with one listed miss and one stale listing
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] harness.tcl]
dict set harness::misses known_gap "kept as a listed miss"
dict set harness::misses stale_listing "listed but now passing"
harness::case known_gap {
    error "still fails"
}
harness::case stale_listing {
}
exit [harness::finish]

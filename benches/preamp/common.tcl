# Shared helpers of the stage's studies

namespace eval common {}

# Read a whole file
proc common::read {path} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# Write a whole file
proc common::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Accept only a plain decimal number that is finite
proc common::finite {value} {
    return [expr {[regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $value] && abs($value) < 1e300}]
}

# Give a reStructuredText list table, the headers in its first row
proc common::list_table {headers rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $headers] {
        set marker "   * - "
        foreach cell $row {
            lappend lines "$marker$cell"
            set marker "     - "
        }
    }
    return [join $lines \n]
}

# Split a TOML text into its tables, each a header and a body
proc common::tables {text} {
    set tables {}
    set header ""
    set body ""
    foreach line [split $text \n] {
        if {[regexp {^\s*(\[\[?[^\]]+\]\]?)\s*(#.*)?$} $line -> next]} {
            lappend tables $header $body
            set header $next
            set body ""
        } else {
            append body $line \n
        }
    }
    lappend tables $header $body
    return $tables
}

# Read one key of a table body, without its quotes
# An empty default makes the key required.
proc common::key {body name {default ""}} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(.*)$" $body -> value]} {
        if {$default ne ""} {
            return $default
        }
        error "no key $name in: [string trim $body]"
    }
    if {[regexp {^"([^"]*)"} [string trim $value] -> text]} {
        return $text
    }
    regsub {\s*#.*$} $value {} value
    return [string trim $value]
}

# Give the dot lines of one section of a model library, with whole paths
# The sections that it calls are written out in place.
proc common::section {path name} {
    set folder [file dirname $path]
    set lines {}
    set inside 0
    foreach line [split [read $path] \n] {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word "\"'"}]
        if {!$inside} {
            set inside [expr {[lindex $words 0] eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $name}]
            continue
        }
        switch -- [string tolower [lindex $words 0]] {
            .endl {
                return $lines
            }
            .lib {
                lappend lines {*}[section [file join $folder [lindex $words 1]] [lindex $words 2]]
            }
            .include {
                lappend lines ".include [file join $folder [lindex $words 1]]"
            }
            default {
                if {[string index [lindex $words 0] 0] eq "."} {
                    lappend lines [string trim $line]
                }
            }
        }
    }
    error "$path has no section $name"
}

# Give the model cards of a process with its passives at a level
# The kit pairs its passive corners with typical transistors only, so the
# passive files of a process section are swapped for those of the level.
proc common::models {process passives} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set library [file join $root sky130A libs.tech combined sky130.lib.spice]
    if {$process ni {tt ss ff sf fs}} {
        error "process $process is not one of tt ss ff sf fs"
    }
    if {$passives ni {nom low high}} {
        error "passives $passives are not one of nom low high"
    }
    set text [join [section $library $process] \n]
    if {$passives ne "nom"} {
        if {[string first res_nom $text] < 0} {
            error "section $process of the kit names no passive corner to replace"
        }
        set text [string map [list res_nom res_$passives cap_nom cap_$passives \
            res_typical__cap_typical res_${passives}__cap_$passives] $text]
    }
    set lines [split $text \n]
    foreach line $lines {
        if {[regexp {^\.include\s+(\S+)} $line -> path] && ![file readable $path]} {
            error "model file $path is missing"
        }
    }
    return $lines
}

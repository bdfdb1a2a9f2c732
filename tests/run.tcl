# Project test runner

# Find the tools and the tests
# --directory points the runner at another test folder, which its own test uses.
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set folder [file join $root tests]
if {[lindex $argv 0] eq "--directory"} {
    set folder [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
set plain [lsort [glob -nocomplain -directory $folder *.test]]
set layout [lsort [glob -nocomplain -directory [file join $folder layout] *.tcl]]
set python [lsort [glob -nocomplain -directory $folder *_test.py]]
if {[llength $argv] > 0} {
    set plain [lmap path $plain {expr {[file tail $path] in $argv ? $path : [continue]}}]
    set layout [lmap path $layout {expr {[file tail $path] in $argv ? $path : [continue]}}]
    set python [lmap path $python {expr {[file tail $path] in $argv ? $path : [continue]}}]
}
if {[llength $plain] + [llength $layout] + [llength $python] == 0} {
    puts "FAIL no test file found in $folder"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0

# Run one test file and add up its closing line
# A file that crashes or prints no closing line counts as one failure.
# Magic's start-up banner is held back until the script itself starts.
proc run_file {command path {quiet_until ""}} {
    global passed failed root
    puts "== [file tail $path]"
    flush stdout
    set channel [open |[list {*}$command $path 2>@1] r]
    set output {}
    set quiet [expr {$quiet_until ne ""}]
    while {[gets $channel line] >= 0} {
        if {$quiet} {
            set quiet [expr {![string match $quiet_until $line]}]
            continue
        }
        puts $line
        flush stdout
        lappend output $line
    }
    set status [catch {close $channel}]
    set lines $output
    set closing [lindex [lsearch -all -inline -regexp $lines {^\d+ passed, \d+ failed$}] end]
    if {$closing eq ""} {
        puts "FAIL [file tail $path]: no closing line (exit status $status)"
        incr failed
        return
    }
    regexp {^(\d+) passed, (\d+) failed$} $closing -> file_passed file_failed
    incr passed $file_passed
    incr failed $file_failed
    if {$status != 0 && $file_failed == 0} {
        puts "FAIL [file tail $path]: exited with an error after its closing line"
        incr failed
    }
}

# Run the plain Tcl tests, then the layout tests inside Magic
cd $root
foreach path $plain {
    run_file [list tclsh] $path
}
if {[llength $layout] > 0 && ![file exists $rcfile]} {
    puts "FAIL layout tests: no Magic start-up file at $rcfile"
    incr failed [llength $layout]
    set layout {}
}
foreach path $layout {
    run_file [list magic -dnull -noconsole -rcfile $rcfile] $path {Loading "*" from command line.}
}

# Run the Python tests of the sizing code
if {[llength $python] > 0 && [auto_execok python3] eq ""} {
    puts "FAIL Python tests: no python3 on the PATH"
    incr failed [llength $python]
    set python {}
}
foreach path $python {
    run_file [list python3] $path
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]

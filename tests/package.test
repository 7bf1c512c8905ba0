# ---------------------------------------------------------------------------
# package.test   the shoal package in tclsh, Magic and xschem
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

set scratch [file join $root build tests package]
file mkdir $scratch

# Script that records the loaded version in a file, for hosts whose stdout
# is not the test's (xschem swallows puts)
proc loader_script {name} {
    global root scratch
    set result [file join $scratch $name.out]
    file delete $result
    set script [file join $scratch $name.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path $root]
    puts $channel [list set result $result]
    puts $channel {set channel [open $result w]}
    puts $channel {puts $channel "shoal [package require shoal] kits [shoal::kit::names]"}
    puts $channel {close $channel}
    close $channel
    return [list $script $result]
}

proc read_file {path} {
    if {![file exists $path]} {
        return "no result file"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

# ---------------------------------------------------------------------------
# Hosts
# ---------------------------------------------------------------------------

test package-1.1 {loads under tclsh} -body {
    list [package present shoal] [shoal::kit::names]
} -result {0.1 {sg13g2 sky130}}

test package-1.2 {loads inside Magic} -body {
    lassign [loader_script magic] script result
    set channel [open $script a]
    puts $channel {quit -noprompt}
    close $channel
    exec magic -dnull -noconsole $script < /dev/null
    read_file $result
} -result {shoal 0.1 kits sg13g2 sky130}

test package-1.3 {loads inside xschem in batch mode} -body {
    lassign [loader_script xschem] script result
    file mkdir [file join $::env(HOME) .xschem]
    exec xschem -x -q --tcl {set undo_type memory} --script $script < /dev/null
    read_file $result
} -result {shoal 0.1 kits sg13g2 sky130}

# ---------------------------------------------------------------------------
# Kits
# ---------------------------------------------------------------------------

test kit-1.1 {SKY130 devices and unit} -body {
    set kit [shoal::kit::load sky130]
    list [dict get $kit nmos] [dict get $kit supply] [dict get $kit length_unit]
} -result {sky130_fd_pr__nfet_01v8 1.8 {}}

test kit-1.2 {SG13G2 devices and unit} -body {
    set kit [shoal::kit::load sg13g2]
    list [dict get $kit pmos] [dict get $kit supply] [dict get $kit length_unit]
} -result {sg13_lv_pmos 1.2 u}

test kit-1.3 {an unknown kit fails and names the kit} -body {
    shoal::kit::load nokit
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test kit-1.4 {make refuses an unknown kit before building} -body {
    exec make -n netlist KIT=nokit 2>@1
} -returnCodes error -match glob -result {*unknown kit 'nokit': known kits are sg13g2 sky130*}

# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

proc write_param {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test params-1.1 {reads the committed SKY130 file} -body {
    set values [shoal::params::read sky130]
    shoal::params::lookup $values cmp_pair_l
} -result 0.5

test params-1.2 {comments and blank lines are skipped} -body {
    set path [write_param ok.param "* first line\n\n.param a = 1.5\n.PARAM b=2e-3\n"]
    shoal::params::read sky130 $path
} -result {a 1.5 b 2e-3}

test params-1.3 {a missing parameter is named} -body {
    set path [write_param short.param ".param a = 1\n"]
    shoal::params::lookup [shoal::params::read sky130 $path] cmp_pair_w
} -returnCodes error -result {parameter 'cmp_pair_w' is missing from the parameter file}

test params-1.4 {a garbled line fails with its line number} -body {
    set path [write_param garbled.param "* sizes\n.param a = 1\nparam b 2\n"]
    shoal::params::read sky130 $path
} -returnCodes error -match glob -result {*garbled.param:3: not a '.param NAME = NUMBER' line*}

test params-1.5 {a value that is not a number fails} -body {
    set path [write_param word.param ".param a = wide\n"]
    shoal::params::read sky130 $path
} -returnCodes error -match glob -result {*value of 'a' is not a number: wide}

test params-1.6 {a name given twice fails} -body {
    set path [write_param twice.param ".param a = 1\n.param a = 2\n"]
    shoal::params::read sky130 $path
} -returnCodes error -match glob -result {*'a' is given twice}

test params-1.7 {a missing file fails} -body {
    shoal::params::read sky130 [file join $scratch absent.param]
} -returnCodes error -match glob -result {parameter file '*absent.param' is missing}

test params-1.8 {the kit nokit has no parameter file} -body {
    shoal::params::read nokit
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

cleanupTests

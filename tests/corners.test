# ---------------------------------------------------------------------------
# corners.test   reader of the locked corners
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require shoal

set scratch [file join $root build tests corners]
file mkdir $scratch

proc write_limits {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test corners-1.1 {the SKY130 corners, slow-cold among them} -body {
    set names {}
    foreach corner [shoal::corners::read signoff/sar8_sky130.limits.toml] {
        lappend names [dict get $corner name]/[dict get $corner vdd]/[dict get $corner temp]
    }
    set names
} -result {tt/1.80/27 ss_hot_low/1.62/125 ss_cold_low/1.62/-40 ff_cold_high/1.98/-40}

test corners-1.2 {the SG13G2 corners carry the low supply} -body {
    set corner [lindex [shoal::corners::read signoff/sar8_sg13g2.limits.toml] 2]
    list [dict get $corner name] [dict get $corner vdd] [dict get $corner res]
} -result {ss_cold_low 1.08 wcs}

test corners-1.3 {tables other than corners are passed over} -body {
    set path [write_limits mixed.toml "kind = \"analog\"\n\[\[corner\]\]\nname = \"a\"\nprocess = \"tt\"\nvdd = 1\ntemp = 27\n\[\[spec\]\]\nname = \"x\"\nmax = 2\n"]
    shoal::corners::read $path
} -result {{name a process tt vdd 1 temp 27}}

test corners-1.4 {a corner without a temperature fails} -body {
    set path [write_limits notemp.toml "\[\[corner\]\]\nname = \"a\"\nprocess = \"tt\"\nvdd = 1\n"]
    shoal::corners::read $path
} -returnCodes error -match glob -result {*notemp.toml:1: corner has no 'temp'}

test corners-1.5 {a garbled line fails} -body {
    set path [write_limits garbled.toml "\[\[corner\]\]\nname = \"a\"\nvdd 1.8\n"]
    shoal::corners::read $path
} -returnCodes error -match glob -result {*garbled.toml:3: unreadable corner line*}

test corners-1.6 {a bare word as a value fails} -body {
    set path [write_limits word.toml "\[\[corner\]\]\nname = \"a\"\nvdd = high\n"]
    shoal::corners::read $path
} -returnCodes error -match glob -result {*value of 'vdd' is neither a string nor a number*}

test corners-1.7 {a file with no corner fails} -body {
    set path [write_limits none.toml "kind = \"analog\"\n"]
    shoal::corners::read $path
} -returnCodes error -match glob -result {*has no corner}

test corners-1.8 {a missing file fails} -body {
    shoal::corners::read [file join $scratch absent.toml]
} -returnCodes error -match glob -result {limits file '*absent.toml' is missing}

cleanupTests

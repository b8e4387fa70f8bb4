# Sizes of the ota and cmfb schematics, read from the file that the sizing study writes.
# The schematics call these procedures from tcleval() attributes, so xschem must source this file first.

namespace eval mirscap {
    variable sizes
    variable file [file normalize [file join [file dirname [info script]] .. mirscap model ota_sizes.toml]]

    # A sizing trial netlists its own sizes file, named in MIRSCAP_SIZES.
    if {[info exists ::env(MIRSCAP_SIZES)] && $::env(MIRSCAP_SIZES) ne ""} {
        set file [file normalize $::env(MIRSCAP_SIZES)]
    }

    # TOML READER
    # The sizes file holds only tables, bare keys and numbers or quoted strings.
    proc read_sizes {path} {
        variable sizes
        array unset sizes
        set channel [open $path r]
        set table ""
        set number 0
        while {[gets $channel line] >= 0} {
            incr number
            set line [string trim [regsub {#.*$} $line ""]]
            if {$line eq ""} continue
            if {[regexp {^\[([A-Za-z0-9_.]+)\]$} $line -> table]} continue
            if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key value]} {
                close $channel
                error "$path:$number: cannot read '$line'"
            }
            set value [string trim $value \"]
            if {$table eq ""} {
                set sizes($key) $value
            } else {
                set sizes($table.$key) $value
            }
        }
        close $channel
    }

    proc value {name} {
        variable sizes
        variable file
        if {![array exists sizes]} {
            read_sizes $file
        }
        if {![info exists sizes($name)]} {
            error "$file holds no $name"
        }
        return $sizes($name)
    }

    # DEVICE SIZES
    # Every OTA device is a whole number of 5 um fingers, as in the hand model's tables.
    proc fingers {device} {
        return [value device.$device.fingers]
    }

    proc length {device} {
        return [value device.$device.length]
    }

    proc cmfb {key} {
        return [value cmfb.$key]
    }

    # Dummies of a switch are half its width.
    proc dummy {kind} {
        return [expr {[value cmfb.switch_${kind}_width] / 2.0}]
    }
}

# SETTINGS
proc required {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc optional {name default} {
    if {[info exists ::env($name)]} {
        return $::env($name)
    }
    return $default
}

proc fail {message} {
    puts stderr "gds_lef: $message"
    exit 1
}

proc run {} {
    set gds_path [required LEF_GDS]
    set cell [required LEF_CELL]
    set lef_path [required LEF_OUT]

    # pin kinds, the macro's unless set
    set power_pins [optional LEF_POWER VIN]
    set ground_pins [optional LEF_GROUND VSS]
    set input_pins [optional LEF_INPUT "VREF EN CLK"]
    set output_pins [optional LEF_OUTPUT "VOUT READY"]
    set analog_pins [optional LEF_ANALOG "VREF VOUT"]

    # READ
    if {![file readable $gds_path]} {
        fail "cannot read $gds_path"
    }
    gds read $gds_path
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        fail "$gds_path has no cell $cell"
    }
    load $cell
    # The port commands need a box, and gds read leaves none
    select top cell

    # PIN LABELS
    set names {}
    select area
    foreach label [lindex [what -list] 1] {
        lassign $label text layer
        if {[regexp {^metal[1-5]$} $layer] && [lsearch -exact $names $text] < 0} {
            lappend names $text
        }
    }
    select clear
    if {[llength $names] == 0} {
        fail "$cell has no labelled metal pin"
    }

    # PORTS
    # A label that is not yet a port is made one through the selection, because
    # "port NAME make" on such a label never returns in Magic 8.3.629
    foreach name $names {
        if {[port $name index -quiet] eq ""} {
            findlabel $name
            select area
            port make
            select clear
        }
        if {[port $name index -quiet] eq ""} {
            fail "label $name could not be made a port"
        }

        if {[lsearch -exact $power_pins $name] >= 0} {
            port $name class inout
            port $name use power
        } elseif {[lsearch -exact $ground_pins $name] >= 0} {
            port $name class inout
            port $name use ground
        } else {
            if {[lsearch -exact $input_pins $name] >= 0} {
                port $name class input
            } elseif {[lsearch -exact $output_pins $name] >= 0} {
                port $name class output
            } else {
                port $name class inout
            }
            if {[lsearch -exact $analog_pins $name] >= 0} {
                port $name use analog
            } else {
                port $name use signal
            }
        }
    }

    # ABSTRACT
    file mkdir [file dirname $lef_path]
    file delete -force $lef_path
    select top cell
    lef write $lef_path -hide
    if {![file exists $lef_path]} {
        fail "Magic wrote no $lef_path"
    }
    set stream [open $lef_path]
    set written {}
    foreach line [split [read $stream] "\n"] {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
            lappend written $pin
        }
    }
    close $stream
    foreach name $names {
        if {[lsearch -exact $written $name] < 0} {
            fail "$lef_path has no pin $name"
        }
    }
    puts "gds_lef: $lef_path holds $cell with pins [lsort $names]"
}

if {[catch run message]} {
    fail $message
}
exit 0

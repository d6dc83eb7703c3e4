namespace eval hop::device {
    # user model -> PCell, kind, SPICE model
    variable models {
        npn13G2      {pcell npn13G2   kind hbt   spice npn13G2}
        sg13_lv_nmos {pcell nmos      kind nmos  spice sg13_lv_nmos}
        sg13_lv_pmos {pcell pmos      kind pmos  spice sg13_lv_pmos}
        ptap1        {pcell ptap1     kind tap   spice {}}
        ntap1        {pcell ntap1     kind tap   spice {}}
        dpantenna    {pcell dpantenna kind diode spice dpantenna}
    }
    variable loaded [dict create]
    # helper calls made by this process, which name their private folders
    variable calls 0
    # a lock still held after this many tries, 50 ms apart, stops the call with an error naming it
    variable lock_tries 600
}

proc hop::device::known {model} {
    variable models
    return [dict exists $models $model]
}

proc hop::device::model_info {model} {
    variable models
    return [dict get $models $model]
}

proc hop::device::kind {model} {
    return [dict get [model_info $model] kind]
}

# MOS SIZES
# A finger under 0.3 um must sit on the 10 nm grid, or the kit's PCell draws it without contacts,
# and hoptile draws no gate strap for one under 0.3 um.
# GIVEN is the -w value as typed, WIDTH the width of the device drawn for it.
proc hop::device::check_mos_size {command given width length fingers {context {}}} {
    set finger [expr {$width / $fingers}]
    if {$finger < 0.15 - 1e-9} {
        hop::fail $command "option -w '$given' gives [format %.3g $finger] um a finger$context, below the kit's 0.15 um"
    }
    if {$finger < 0.3 && abs($finger * 100 - round($finger * 100)) > 1e-6} {
        hop::fail $command "option -w '$given' gives [format %.4g $finger] um a finger$context, which the kit's PCell draws without contacts unless it is a multiple of 10 nm"
    }
    # The gate strap starts 0.18 um past the Activ's box, which a narrower PCell's gate does
    # not reach, so LVS alone would see the gate float.
    if {$finger < 0.3 - 1e-9} {
        hop::fail $command "option -w '$given' gives [format %.4g $finger] um a finger$context; hoptile joins the gates of fingers of 0.3 um or more"
    }
    if {$length < 0.13 - 1e-9} {
        hop::fail $command "option -l '$length' is below the kit's 0.13 um"
    }
}

# 2 -> 2u, 0.5 -> 0p5u, so that a size can stand in a cell name
proc hop::device::size_tag {value} {
    set text [string trimright [string trimright [format %.4f $value] 0] .]
    return "[string map {. p} $text]u"
}

proc hop::device::variant_name {model params} {
    set pcell [dict get [model_info $model] pcell]
    set parts [list $pcell]
    foreach {key value} $params {
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            lappend parts [string tolower $key][size_tag $value]
        } elseif {$key in {w l}} {
            lappend parts [string tolower $key][size_tag $value]
        } else {
            lappend parts [string tolower $key]$value
        }
    }
    return [join $parts _]
}

# Sizes go to KLayout as strings with the unit, counts as numbers.
proc hop::device::pcell_params {params} {
    set words {}
    foreach {key value} $params {
        if {$key in {w l}} {
            lappend words "$key=[format %.4g $value]u"
        } else {
            lappend words "$key=$value"
        }
    }
    return [join $words " "]
}

# KLAYOUT HELPER
# Runs klayout/pcell.py once per variant, in the Python that hop::python names. The GDS and
# its extents file are reused after that.
proc hop::device::generate {model params} {
    foreach key {w l} {
        if {[dict exists $params $key]} {
            set value [dict get $params $key]
            if {![string is double -strict $value] || $value <= 0} {
                hop::fail hop::device::generate "$model $key '$value' is not a size in um above zero"
            }
        }
    }
    set check {}
    if {[kind $model] eq "diode"} {
        foreach key {w l} {
            if {![dict exists $params $key]} {
                hop::fail hop::device::generate "$model needs its $key"
            }
        }
        set check [list hop::device::check_drawn_size $model $params]
    }
    set pcell [dict get [model_info $model] pcell]
    return [generate_pcell $pcell [variant_name $model $params] [pcell_params $params] $check]
}

# The kit's diode PCell draws a size below its minimum at that minimum and only prints a
# note, so the Activ of the variant is held to the size asked for before it is installed.
proc hop::device::check_drawn_size {model params extents} {
    lassign [dict get $extents layers 1/0] x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set length [expr {$y2 - $y1}]
    set w [dict get $params w]
    set l [dict get $params l]
    if {abs($width - $w) > 5e-4 || abs($length - $l) > 5e-4} {
        hop::fail hop::device::generate "$model w $w l $l is not a size that the kit's PCell draws\
            (its Activ is [format %g $width] by [format %g $length] um)"
    }
}

# Each call runs the helper with a temporary folder of its own, because the kit's SG13_dev
# library writes fixed-name files there while it loads (R17). The helper writes into that
# folder, and the GDS and its extents file are moved into build/devices together. CHECK, when
# given, is called with the variant's extents and stops the call with an error before anything
# is installed.
proc hop::device::generate_pcell {pcell name words {check {}}} {
    set directory [hop::build_dir devices]
    set gds [file join $directory $name.gds]
    set info [file join $directory $name.info]
    if {[file exists $gds] && [file exists $info]} {
        return $name
    }
    file mkdir $directory

    set private [private_folder]
    try {
        set script [file join $hop::root klayout pcell.py]
        set klayout_path [file join [hop::kit] libs.tech klayout]
        set out [file join $private $name.gds]
        set command [list env KLAYOUT_PATH=$klayout_path TMPDIR=$private \
            [hop::python] $script model=$pcell cell=$name out=$out params=$words]
        if {[catch {exec {*}$command 2>@1} output]} {
            return -code error -errorcode {HOPTILE klayout} "klayout: [string trim $output]"
        }
        if {![file exists $out] || ![file exists [file join $private $name.info]]} {
            return -code error -errorcode {HOPTILE klayout} \
                "klayout: no GDS written for $name: [string trim $output]"
        }
        if {$check ne ""} {
            {*}$check [read_extents [file join $private $name.info]]
        }
        install $private $directory $name
    } finally {
        file delete -force $private
    }
    return $name
}

# A folder under build/tmp that no other call uses: the process id and a count within it.
# A folder left by a dead process of the same id is cleared first.
proc hop::device::private_folder {} {
    variable calls
    incr calls
    set private [hop::build_dir tmp "pcell-[pid]-$calls"]
    file delete -force $private
    file mkdir $private
    return $private
}

# Moves NAME.gds and NAME.info from the private folder into place under a lock file, the
# extents file first, so that a reader that finds both finds one call's pair. A call that
# finds the pair already installed by another call leaves it as it is.
proc hop::device::install {private directory name} {
    variable lock_tries
    set lock [file join $directory $name.lock]
    for {set try 1} {1} {incr try} {
        if {![catch {open $lock {WRONLY CREAT EXCL}} handle]} {
            break
        }
        if {[lindex $::errorCode 1] ne "EEXIST"} {
            return -code error -errorcode {HOPTILE klayout} "klayout: cannot make the lock $lock: $handle"
        }
        if {$try >= $lock_tries} {
            return -code error -errorcode {HOPTILE klayout} \
                "klayout: $lock stayed locked through $lock_tries tries; remove it if no build is running"
        }
        after 50
    }
    try {
        puts $handle [pid]
        close $handle
        set gds [file join $directory $name.gds]
        set info [file join $directory $name.info]
        if {![file exists $gds] || ![file exists $info]} {
            file rename -force [file join $private $name.info] $info
            file rename -force [file join $private $name.gds] $gds
        }
    } finally {
        file delete -force $lock
    }
}

proc hop::device::is_device {name} {
    return [file exists [hop::build_dir devices $name.gds]]
}

proc hop::device::info {name} {
    return [read_extents [hop::build_dir devices $name.info]]
}

proc hop::device::read_extents {path} {
    set result [dict create]
    foreach line [split [string trim [hop::read_file $path]] \n] {
        dict set result [lindex $line 0] [lindex $line 1]
    }
    return $result
}

proc hop::device::layer_box {name layer} {
    set layers [dict get [info $name] layers]
    if {[dict exists $layers $layer]} {
        return [dict get $layers $layer]
    }
    return {}
}

# MAGIC
# The kit's layers are kept as drawn because the cell is read with gds readonly.
proc hop::device::load {name} {
    variable loaded
    if {[dict exists $loaded $name] && [lsearch -exact [cellname list allcells] $name] >= 0} {
        return $name
    }
    gds readonly true
    gds rescale false
    gds read [hop::build_dir devices $name.gds]
    dict set loaded $name 1
    return $name
}

# MARKER CELLS
# Layers that Magic has no type for (the fill blocks 160/0, 1/23, 5/23) go into a cell of their
# own, written by KLayout's module and read back as read-only, so that Magic copies it into
# every GDS it writes. BOXES is a list of {LAYER/DATATYPE x1 y1 x2 y2} in um. The cell is
# written again on every call, because its boxes follow the drawing.
proc hop::device::marker {name boxes} {
    variable loaded
    set words {}
    foreach box $boxes {
        if {[llength $box] != 5 || ![regexp {^[0-9]+/[0-9]+$} [lindex $box 0]]} {
            hop::fail hop::device::marker "box '$box' of $name is not {LAYER/DATATYPE x1 y1 x2 y2}"
        }
        lappend words [join [list [lindex $box 0] {*}[lmap value [lrange $box 1 4] {format %.3f $value}]] " "]
    }
    set directory [hop::build_dir devices]
    file mkdir $directory
    set gds [file join $directory $name.gds]
    set script [file join $hop::root klayout marker.py]
    if {[catch {exec [hop::python] $script cell=$name out=$gds boxes=[join $words ";"] 2>@1} output]} {
        return -code error -errorcode {HOPTILE klayout} "klayout: [string trim $output]"
    }
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    dict unset loaded $name
    gds readonly true
    gds rescale false
    gds read $gds
    dict set loaded $name 1
    return $name
}

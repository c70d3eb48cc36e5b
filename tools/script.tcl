# =====================================================================
#  script.tcl : error exit, reader and writer of the tools
# =====================================================================

# The command line's words, or the usage line and exit 1 unless there
# are exactly count of them
proc arguments {usage count} {
    if {[llength $::argv] != $count} {
        puts stderr $usage
        exit 1
    }
    return $::argv
}

# Message under the running tool's name on stderr, and exit 1
proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# Lines written beside the target and renamed, so a failed write
# leaves no file that looks whole
proc save {path lines} {
    if {[catch {
        set channel [open $path.part w]
        puts $channel [join $lines \n]
        close $channel
        file rename -force $path.part $path
    } message]} {
        catch {close $channel}
        file delete $path.part
        fail "cannot write '$path': $message"
    }
}

proc slurp {path} {
    if {![file isfile $path]} {
        fail "'$path' not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

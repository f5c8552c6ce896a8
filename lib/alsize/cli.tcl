package provide alsize::cli 0.1

namespace eval alsize::cli {
    variable usage {usage: alsize COMMAND [options]

commands:
  char    -corner C -vdd V -temp T [-out DIR] [-jobs N] [-kit NAME]
          device tables of nfet_01v8_lvt and pfet_01v8_lvt (defaults tt, 1.0, 27)
  fit     -corner C -vdd V -temp T [-res nom|low|high] [-out DIR] [-kit NAME]
          eta of the ring model and the poly resistors, stored with the tables
  layout  [-cell NAME] [-out DIR]
          runs the Magic layout scripts of layout/ into build/
  size    SPEC [-out NETLIST] [-tables DIR]
          sizes the cells from SPEC (spec/pair.tcl) and the tables; writes the
          netlist (default build/vco_pair.spice), build/netlist/, sizes.tcl and
          predictions.tcl beside it
  sim     -bench {freq tune ...} -corners {tt ss ...} -temp {-40 27 85}
          [-vdd {0.9 1.0 1.1}] [-jobs N] [-out DIR]
          the benches of signoff/vco_pair.toml over every process, VDD and
          temperature; worst values against the limits (reports/sim.md)
  mc      Monte Carlo runs of the benches
  verify  [-predictions FILE] [-report FILE] [-netlist DIR]
          the proof of alsize size's predictions against ngspice at tt
          (reports/proof.md); the guard-ring check is not built yet
  views   LEF, Verilog-A model and datasheet}

    # subcommands not built yet, with their open row of signoff/pending
    variable open_rows {
        mc     alsize:command:mc
        views  alsize:command:views
    }
}

proc alsize::cli::usage_error {message} {
    variable usage
    if {$message ne ""} {
        puts stderr "alsize: $message"
    }
    puts stderr $usage
    return 2
}

# Options as a dict; an unknown or valueless option is an error
proc alsize::cli::parse_options {arguments allowed} {
    set options [dict create]
    if {[llength $arguments] % 2 != 0} {
        return -code error "options come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        if {[string index $name 0] ne "-" || [lsearch -exact $allowed [string range $name 1 end]] < 0} {
            return -code error "unknown option $name"
        }
        dict set options [string range $name 1 end] $value
    }
    return $options
}

proc alsize::cli::main {root arguments} {
    variable open_rows
    if {[llength $arguments] == 0} {
        return [usage_error ""]
    }
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]

    if {[dict exists $open_rows $command]} {
        puts stderr "alsize $command: not built yet (open row [dict get $open_rows $command] in signoff/pending)"
        return 2
    }

    if {$command eq "sim"} {
        if {[catch {
            package require alsize::sim
            alsize::sim::main $root $rest
        } code]} {
            puts stderr "alsize sim: $code"
            return 1
        }
        return $code
    }

    if {$command eq "size"} {
        if {[catch {
            package require alsize::size
            alsize::size::main $root $rest
        } message]} {
            puts stderr "alsize size: $message"
            return 1
        }
        return 0
    }

    switch -- $command {
        char {
            set allowed {corner vdd temp out jobs kit}
        }
        fit {
            set allowed {corner vdd temp res out kit}
        }
        verify {
            set allowed {predictions report netlist}
        }
        layout {
            set allowed {cell out}
        }
        -h - -help - --help - help {
            variable usage
            puts $usage
            return 0
        }
        default {
            return [usage_error "unknown command $command"]
        }
    }
    if {[catch {parse_options $rest $allowed} options]} {
        return [usage_error $options]
    }

    if {[catch {
        switch -- $command {
            char {
                package require alsize::char
                alsize::char::main $root $options
            }
            fit {
                package require alsize::fit
                alsize::fit::main $root $options
            }
            verify {
                package require alsize::verify
                alsize::verify::main $root $options
            }
            layout {
                package require alsize::layout
                alsize::layout::main $root $options
            }
        }
    } message]} {
        puts stderr "alsize $command: $message"
        return 1
    }
    return 0
}

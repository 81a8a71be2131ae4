# Sequencer synthesis to sky130_fd_sc_hd

yosys -import

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set spice_library $kit/spice/sky130_fd_sc_hd.spice
set out build/synth
file mkdir $out

# Collect cells that ngspice cannot simulate
proc cell_names {path pattern} {
    set handle [open $path]
    set names {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp $pattern $line -> name]} {
            lappend names $name
        }
    }
    close $handle
    return $names
}
set with_spice [cell_names $spice_library {^\.subckt\s+(sky130_fd_sc_hd__\S+)}]
set dont_use {}
foreach cell [cell_names $liberty {^\s*cell\s*\(\s*"?(sky130_fd_sc_hd__[A-Za-z0-9_]+)}] {
    if {[lsearch -exact $with_spice $cell] < 0} {
        lappend dont_use -dont_use $cell
    }
}

# Keep out low-power cells, because their extra supply pins have no net here
lappend dont_use -dont_use *lpflow* -dont_use *probe*
puts "synth_sequencer: [expr {[llength $dont_use] / 2}] dont_use patterns"

# Read the cell views and the design
puts "synth_sequencer: reading rtl/pq_sequencer.sv"
read_liberty -lib $liberty
read_verilog -sv rtl/pq_sequencer.sv
hierarchy -check -top pq_sequencer
synth -top pq_sequencer

# Map the state to flops and gates
puts "synth_sequencer: mapping to sky130_fd_sc_hd"
dfflibmap -liberty $liberty {*}$dont_use pq_sequencer_state
abc -liberty $liberty {*}$dont_use pq_sequencer_state

# Map the quench gates one for one, so q2 stays an and2 of q1 and q1_delayed
techmap -map scripts/sequencer_gates.v pq_sequencer
flatten -noscopeinfo
opt_clean

# Buffer every output bit
iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X
opt_clean

# Check and report
check -assert
tee -q -o $out/pq_sequencer_stat.txt stat -liberty $liberty

# Write the netlist
write_json $out/pq_sequencer.json
write_verilog -noattr $out/pq_sequencer.v
puts "synth_sequencer: wrote $out/pq_sequencer.json and $out/pq_sequencer.v"

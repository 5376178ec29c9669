composition case: a deck with a kit call, a listed cell and an own level above it
.lib /nokit/libs.tech/combined/sky130.lib.spice tt
.include cells.spice
.include stage.spice
.param vdd=1.8
xdut a b stage
.control
echo "gain_db = 60"
.endc
.end

* BLH operating point against a long transient

.include $ROOT/benches/shaper.spice

* supplies and loop
Vdd VDD 0 {vdd}
Vref REF 0 1.0
Ibias VDD IBIAS 100n
Xsh FB SENSE shaper
Xdut VDD 0 SENSE REF FB IBIAS blh

.control
set num_threads=1

* Turn off ngspice's transient fallback, so that an operating point that
* Newton, gmin and source stepping all miss is an error, not a false point.
optran 1 1 1 0 0 0
set filetype=ascii

* solve the operating point and keep every node
op
write dcpoint_op.raw all

* run on from that point with no stimulus and keep the end
tran 1u 400u 0 2u
write dcpoint_tran.raw all
.endc
.end

* Loop probe on a transconductor with finite impedance on both sides

* The return ratio of Gm is gm (Ro || Rin) = 1e-4 * 0.5 MOhm = 50, with one
* pole from Cin at 1/(2 pi 0.5 MOhm 1 nF), about 318 Hz. The test inserts the
* bench's own loop-gain line in place of the marker line below.
Gm FB 0 IN 0 1e-4
Ro FB 0 1meg
Rin IN 0 1meg
Cin IN 0 1n
Vprobe FB IN dc 0 ac 0
Iprobe 0 FB dc 0 ac 0

.control
set num_threads=1
op

* voltage injection
alter @Vprobe[acmag] = 1
alter @Iprobe[acmag] = 0
ac dec 10 1 1meg
let v_in = v(IN)

* current injection
alter @Vprobe[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 10 1 1meg
let i_in = i(Vprobe)

* the bench's loop gain
BENCH_LOOP_GAIN_LINE

* current injection alone and the hand value
let t_current = (1 - i_in)/i_in
let t_hand = 50/(1 + j(2*pi*frequency*1n*0.5meg))

* print both at 1 Hz and at 1 kHz, points 0 and 30, phases in radians
let tian_low = mag(t_tian[0])
let current_low = mag(t_current[0])
let hand_low = mag(t_hand[0])
let tian_mag = mag(t_tian[30])
let tian_phase = ph(t_tian[30])
let hand_mag = mag(t_hand[30])
let hand_phase = ph(t_hand[30])
print tian_low current_low hand_low tian_mag tian_phase hand_mag hand_phase
.endc
.end

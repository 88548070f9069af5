ALCENT model parameters, pair transfer curve
* ----------------------------------------------------------------------
* pair.sp: output split against gate difference, bright and dark tails
* ----------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vd  vd  0 dc 0 ac 1
vouta outa 0 @OUTA@

* Bright tail, fb = pos + vd, outb at fb as it sits near vout
ibright vdd tailb dc @TAIL_BRIGHT@
vposb posb 0 0.4
efbb fbb posb vd 0 1
eoutbb outbb 0 fbb 0 1
vmfbb fbb fbbpin 0
vmab outa outab 0
vmbb outbbpin outbb 0
xbright vdd tailb posb fbbpin outab outbbpin alcent_pair

* Dark tail
idark vdd taild dc @TAIL_DARK@
vposd posd 0 0.4
efbd fbd posd vd 0 1
eoutbd outbd 0 fbd 0 1
vmfbd fbd fbdpin 0
vmad outa outad 0
vmbd outbdpin outbd 0
xdark vdd taild posd fbdpin outad outbdpin alcent_pair

* No tail current and the fb side held off: outb carries its drain
* junctions alone, outa those and the tail node's
vposi posi 0 @P4@
vfbi fbi 0 @FB_OFF@
vmai outa outai 0
vmbi outbipin posi 0
xidle vdd taili posi fbi outai outbipin alcent_pair

.control
set appendwrite
foreach pk @TAPS@
  alter vposb dc = $pk
  alter vposd dc = $pk
  dc vd -0.12 0.12 1m
  wrdata pair.txt i(vmab) i(vmbb) i(vmad) i(vmbd)
end

op
let i_drain_leak = i(vmbi)
let i_tail_leak = -i(vmai) - i(vmbi)
print i_drain_leak i_tail_leak

* Gate capacitance on fb at balance, mid position
alter vposb dc = @P4@
alter vposd dc = @P4@
ac lin 1 10k 10k
let c_fb_bright = imag(i(vmfbb)) / (2 * pi * 10k)
let c_fb_dark = imag(i(vmfbd)) / (2 * pi * 10k)
print c_fb_bright c_fb_dark

* Drain capacitance on each line, one line moved at a time
alter vd acmag = 0
alter vouta acmag = 1
ac lin 1 10k 10k
let c_outa_bright = imag(i(vmab)) / (2 * pi * 10k)
let c_outa_dark = imag(i(vmad)) / (2 * pi * 10k)
print c_outa_bright c_outa_dark
alter vouta acmag = 0
alter vmbb acmag = 1
alter vmbd acmag = 1
ac lin 1 10k 10k
let c_outb_bright = -imag(i(vmbb)) / (2 * pi * 10k)
let c_outb_dark = -imag(i(vmbd)) / (2 * pi * 10k)
print c_outb_bright c_outb_dark
.endc
.end

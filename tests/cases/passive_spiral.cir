Spiral and centre-tapped spiral checks
.include ../../models/spiral.spice
.options num_threads=1

* series branch, current into grounded n
xs1 ps1 ns1 0 spiral l=20e-12
vs1 ps1 0 dc 0 ac 1
vms1 ns1 0 dc 0
xs2 ps2 ns2 0 spiral l=0.3e-9
vs2 ps2 0 dc 0 ac 1
vms2 ns2 0 dc 0
xs3 ps3 ns3 0 spiral l=1e-9
vs3 ps3 0 dc 0 ac 1
vms3 ns3 0 dc 0

* one port with n and sub grounded
xo2 po2 0 0 spiral l=1e-9
vo2 po2 0 dc 0 ac 1

* p to n of the tapped spirals, ct left open
xc1 pc1 nc1 ctc1 0 spiral_ct l=0.6e-9
vc1 pc1 0 dc 0 ac 1
vmc1 nc1 0 dc 0
xc2 pc2 nc2 ctc2 0 spiral_ct l=1e-9
vc2 pc2 0 dc 0 ac 1
vmc2 nc2 0 dc 0

* DC resistance, 1 A into p with n grounded
xd1 pd1 0 0 spiral l=20e-12
id1 0 pd1 dc 1
xd2 pd2 0 0 spiral l=0.3e-9
id2 0 pd2 dc 1
xd3 pd3 0 0 spiral l=1e-9
id3 0 pd3 dc 1

* DC from ct, 1 A in with p or n grounded
xdp 0 ndp ctp 0 spiral_ct l=1e-9
idp 0 ctp dc 1
xdn pdn 0 ctn 0 spiral_ct l=1e-9
idn 0 ctn dc 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let r_s1 = v(pd1)
let r_s2 = v(pd2)
let r_s3 = v(pd3)
let r_ct_p = v(ctp)
let r_ct_n = v(ctn)
wrdata passive_spiral_dc.dat r_s1 r_s2 r_s3 r_ct_p r_ct_n

ac lin 41 10e9 50e9
let z_s1 = 1/i(vms1)
let z_s2 = 1/i(vms2)
let z_s3 = 1/i(vms3)
let z_o2 = -1/i(vo2)
let z_c1 = 1/i(vmc1)
let z_c2 = 1/i(vmc2)
let s1_re = real(z_s1)
let s1_im = imag(z_s1)
let s2_re = real(z_s2)
let s2_im = imag(z_s2)
let s3_re = real(z_s3)
let s3_im = imag(z_s3)
let o2_re = real(z_o2)
let o2_im = imag(z_o2)
let c1_re = real(z_c1)
let c1_im = imag(z_c1)
let c2_re = real(z_c2)
let c2_im = imag(z_c2)
wrdata passive_spiral_ac.dat s1_re s1_im s2_re s2_im s3_re s3_im o2_re o2_im c1_re c1_im c2_re c2_im
.endc
.end

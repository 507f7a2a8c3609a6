pipsah review2 case 2 readout switch noise in hold
* ---------------------------------------------------------------------------
* case2_hold_noise.sp : hold-case output noise, idealised network
* ---------------------------------------------------------------------------
.include corner.inc

.param ron  = 300
.param cs   = 1p
.param ctop = 0.13p
.param cpar = 55f

* hold network
rro   bp    bn    {ron}
cpp   bp    vx    {cpar}
cpn   bn    vx    {cpar}
csp   bn    outp  {cs}
csn   bp    outn  {cs}
ctp   outp  0     {ctop}
ctn   outn  0     {ctop}
vdum  vx    0     dc 0 ac 1

* dc paths for the floating plates
rdcp  outp  0  1e15  noisy=0
rdcn  outn  0  1e15  noisy=0
rdcb  bp    0  1e15  noisy=0

* next stage as a noiseless single pole
.param cx  = {(cpar + cs*ctop/(cs + ctop))/2}
.param fp  = {1/(6.2831853*ron*cx)}
.param fb1 = {0.433*fp}
.param fb2 = 1g
.param fb3 = 100meg
ediff d    0  outp outn 1
rf1   d    l1 1k noisy=0
cf1   l1   0  {1/(6.2831853*1k*fb1)}
rf2   d    l2 1k noisy=0
cf2   l2   0  {1/(6.2831853*1k*fb2)}
rf3   d    l3 1k noisy=0
cf3   l3   0  {1/(6.2831853*1k*fb3)}

.control
set num_threads=1
set rndseed=1

* full band
noise v(outp,outn) vdum dec 40 1 100T
let out_full_vrms = onoise_total
let density_nv = noise1.onoise_spectrum[0] * 1e9
let fp_ghz = 1e-9 / (6.2831853 * 300 * 85.02e-15)
print out_full_vrms density_nv fp_ghz

* band-limited
noise v(l1) vdum dec 40 1 100T
let out_fb1_vrms = onoise_total
print out_fb1_vrms
noise v(l2) vdum dec 40 1 100T
let out_fb2_vrms = onoise_total
print out_fb2_vrms
noise v(l3) vdum dec 40 1 100T
let out_fb3_vrms = onoise_total
print out_fb3_vrms
.endc
.end

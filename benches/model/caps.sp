fib3x_caps plate capacitances
* one copy driven on its top plates and vout, one on its bottom plates, so that each
* capacitor and the parasitic of its bottom plate come apart
.csparam fac=1e6

xtop t1 b1g t2 b2g vout 0 fib3x_caps
vt1 t1 0 dc 0 ac 1
vt2 t2 0 dc 0 ac 1
vvout vout 0 dc 0 ac 1
vb1g b1g 0 0
vb2g b2g 0 0

xbottom t1g b1 t2g b2 voutg 0 fib3x_caps
vb1 b1 0 dc 0 ac 1
vb2 b2 0 dc 0 ac 1
vt1g t1g 0 0
vt2g t2g 0 0
vvoutg voutg 0 0

.control
ac lin 1 $&fac $&fac
let w = 2*pi*fac
let c1 = abs(imag(i(vb1g)))/w
let c2 = abs(imag(i(vb2g)))/w
let cout = abs(imag(i(vvout)))/w
let cb1 = abs(imag(i(vb1)))/w - abs(imag(i(vt1g)))/w
let cb2 = abs(imag(i(vb2)))/w - abs(imag(i(vt2g)))/w
echo "c1_f = $&c1"
echo "c2_f = $&c2"
echo "cout_f = $&cout"
echo "cb1_f = $&cb1"
echo "cb2_f = $&cb2"
.endc
.end

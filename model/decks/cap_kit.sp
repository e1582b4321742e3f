* Flying and output capacitors at the corner

* Drive each capacitor with 1 V of AC at 1 MHz
xcf cf 0 cap_cmim w=447u l=447u
xcout cout 0 cap_cmim w=816.5u l=816.5u
vcf cf 0 dc 0 ac 1
vcout cout 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let cf = abs(imag(i(vcf)))/(2*pi*1e6)
let cout = abs(imag(i(vcout)))/(2*pi*1e6)
echo "cap_cf = $&cf"
echo "cap_cout = $&cout"
.endc

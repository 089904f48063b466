sable-notch notch bench: charge transfers of the resonator core and op-amp gains over the swing
.include benches/coefficient_core.inc
.include benches/coefficients.inc
.end

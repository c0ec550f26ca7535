# The VBIAS probe as a bench of its own, so that signoff sim runs it at every corner on the extracted
# decoder, for example: signoff sim tests/cases/vbias/vbias_coupling.toml vbias_coupling --at vddl=0.81,0.9,0.99
include = "signoff/rowdec_sky130.toml"

[[bench]]
name = "vbias_coupling"
deck = "tests/cases/vbias/vbias_coupling.sp"

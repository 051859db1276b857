# Sizes that stop ngspice at ss beside clean ones: pfet_01v8_hvt at W = 0.42 um
# and L = 0.5 um fails the BSIM parameter check, and nfet_01v8 has no model bin
# below W = 0.42 um.
namespace eval sizes {
    variable cells [dict create]
}
dict set sizes::cells bins_case {
    clean  {model pfet_01v8_hvt w 0.55 l 0.35 nf 1}
    long   {model pfet_01v8_hvt w 0.42 l 0.5 nf 1}
    edge   {model nfet_01v8 w 0.42 l 0.15 nf 1}
    narrow {model nfet_01v8 w 0.36 l 0.15 nf 1}
    bleed_ua 1.0
}

.subckt output_core outp outn d16p d16n d4p d4n d1p d1n vcas vcg vtail vss

* STAGE 16
xsteer16p mid16n d16p tail16 vss npn13G2 Nx=1 m=8               ; 1.14 mA an emitter, near peak fT
xsteer16n mid16p d16n tail16 vss npn13G2 Nx=1 m=8
xcascode16n outn vcas mid16n vss npn13G2 Nx=1 m=8
xcascode16p outp vcas mid16p vss npn13G2 Nx=1 m=8
xgate16 tail16 vcg sink16 vss sg13_hv_nmos w=608u l=0.5u ng=64  ; 15 uA/um, as the vcg replica
xunit16_1 sink16 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8     ; 32 um2, about 0.7% current sigma
xunit16_2 sink16 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit16_3 sink16 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit16_4 sink16 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit16_5 sink16 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit16_6 sink16 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit16_7 sink16 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit16_8 sink16 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit16_9 sink16 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit16_10 sink16 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit16_11 sink16 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit16_12 sink16 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit16_13 sink16 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit16_14 sink16 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit16_15 sink16 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit16_16 sink16 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8

* STAGE 4
xsteer4p mid4n d4p tail4 vss npn13G2 Nx=1 m=2
xsteer4n mid4p d4n tail4 vss npn13G2 Nx=1 m=2
xcascode4n outn vcas mid4n vss npn13G2 Nx=1 m=2
xcascode4p outp vcas mid4p vss npn13G2 Nx=1 m=2
xgate4 tail4 vcg sink4 vss sg13_hv_nmos w=152u l=0.5u ng=16
xunit4_1 sink4 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit4_2 sink4 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit4_3 sink4 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8
xunit4_4 sink4 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8

* STAGE 1
xsteer1p mid1n d1p tail1 vss npn13G2 Nx=1 m=1
xsteer1n mid1p d1n tail1 vss npn13G2 Nx=1 m=1
xcascode1n outn vcas mid1n vss npn13G2 Nx=1 m=1
xcascode1p outp vcas mid1p vss npn13G2 Nx=1 m=1
xgate1 tail1 vcg sink1 vss sg13_hv_nmos w=38u l=0.5u ng=4
xunit1_1 sink1 vtail vss vss sg13_lv_nmos w=32u l=1u ng=8


.ends output_core

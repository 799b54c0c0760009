* ----------------------------------------------------------------------------
* switching_quad.spice  cross-coupled npn13G2 LO switching quad
* ----------------------------------------------------------------------------
.subckt switching_quad e_p e_n lo_p lo_n lo_cm out_p out_n vss

* LO coupling
xcl_p lo_p base_p cap_cmim w=14u l=14u          $ 0.3 pF, 9 ohm at 59 GHz
xcl_n lo_n base_n cap_cmim w=14u l=14u

* LO terminations
xrt_p base_p lo_cm vss rsil w=2u l=13.1u        $ 50 ohm, matches the 100 ohm LO source
xrt_n base_n lo_cm vss rsil w=2u l=13.1u

* quad
* Each emitter node has one device on each LO phase, so the LO cancels there.
xq1a out_p base_p e_p vss npn13G2 Nx=1           $ 0.7 mA, two instances a device average two draws
xq1b out_p base_p e_p vss npn13G2 Nx=1
xq2a out_n base_n e_p vss npn13G2 Nx=1
xq2b out_n base_n e_p vss npn13G2 Nx=1
xq3a out_p base_n e_n vss npn13G2 Nx=1
xq3b out_p base_n e_n vss npn13G2 Nx=1
xq4a out_n base_p e_n vss npn13G2 Nx=1
xq4b out_n base_p e_n vss npn13G2 Nx=1
.ends switching_quad

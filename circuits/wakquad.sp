.include bias.sp
.include input_buffer.sp
.include quad_core.sp

.subckt wakquad LOP LON IP IN QP QN VCC VSS
xbias VCC VSS vmir vb_pair vgn bias
xbuffer LOP LON ppf_inp ppf_inn VCC VSS vgn vb_pair input_buffer
xcore ppf_inp ppf_inn IP IN QP QN VCC VSS vmir quad_core

* WIRE LOADS OUTSIDE THE DRAWN CORE
xwire_inp ppf_inp VSS cparasitic c=5f ; 60 um feed from the pre-EF capacitors
xwire_inn ppf_inn VSS cparasitic c=5f
xwire_mir vmir VSS cparasitic c=30f ; base line along every sink
xwire_vb vb_pair VSS cparasitic c=10f
xwire_gn vgn VSS cparasitic c=20f ; gate line along the buffer's sinks
.ends wakquad

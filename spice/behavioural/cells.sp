* ---------------------------------------------------------------------------
* cells.sp : every behavioural leaf block of the core
* ---------------------------------------------------------------------------

.include bias.sp
.include vreg_clk.sp
.include ref_buf.sp
.include pfd.sp
.include cp_prop.sp
.include cp_int.sp
.include vwin.sp
.include vco.sp
.include coil.sp
.include cml_div2.sp
.include cml2cmos.sp
.include tspc_div12.sp
.include tspc_div2.sp

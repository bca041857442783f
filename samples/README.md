# Liberty samples

These files are generated. `make lib` characterises the cells and `make samples` copies the Liberty of sky130_fd_sc_hd__inv_1 at each corner here. `signoff run signoff/sortarc.toml` holds each one to the file rebuilt by the flow, within 1% or 0.5 ps.

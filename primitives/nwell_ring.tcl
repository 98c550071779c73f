# n-well ring generator, sourced by primitives/build.tcl inside Magic

ring::build nwell_ring $cell $folder $parameters primitives/nwell_ring.tcl

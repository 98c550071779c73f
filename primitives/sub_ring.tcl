# Substrate ring generator, sourced by primitives/build.tcl inside Magic

ring::build sub_ring $cell $folder $parameters primitives/sub_ring.tcl

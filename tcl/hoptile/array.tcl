# hop::array comes with the pixel. Until then the command exists so that a session which
# names it stops with a clear error.
proc hop::array {args} {
    hop::fail hop::array "not written yet; the pixel array comes with the pixel and tile cells"
}

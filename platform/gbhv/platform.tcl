# gbhv settings for every flow stage

# Let the resizer use gbhv__clkbuf_8 as its buffer. Its name marks it as a
# clock buffer, which the resizer otherwise leaves out, and the library has no
# data buffer yet, so every repair step would stop with "no buffers found".
# The setting needs a linked design, so it is made as each stage loads one.
proc gbhv_allow_clock_buffer { args } {
  rsz::set_clock_buffer_string_cmd gbhv__no_clock_buffer
}
foreach command {read_db link_design} {
  trace add execution $command leave gbhv_allow_clock_buffer
}

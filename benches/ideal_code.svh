// floor transfer of an ideal converter, clipped to the code range; LSB is the including bench's
function automatic int ideal_code(input real vd);
  int code;
  code = 512 + int'($floor(vd / LSB));
  if (code < 0) code = 0;
  if (code > 1023) code = 1023;
  return code;
endfunction

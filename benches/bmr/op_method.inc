* op_method.inc: the setting that solved the last checked op, for an analysis that solves its own
if oc_try eq 1
  option noopiter gminsteps=1
end
if oc_try eq 2
  option noopiter
end
if oc_try eq 3
  optran 0 0 0 100n 100u 0
end

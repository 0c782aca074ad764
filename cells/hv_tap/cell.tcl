kind tap

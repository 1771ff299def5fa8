* PLACEHOLDER: before writing this block read /tmp/brief_common.md (project conventions: bias current direction, vcm, clock phases, how to simulate with signoff sim and a scratch config, style rules, time limit). Replace this whole file with the block.

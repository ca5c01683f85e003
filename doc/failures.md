# Design failures

Each entry gives what failed, its cause and its fix, in the order met.


# joist design failures

Each entry is a failure met while building the design, with its cause and the fix that was taken. Entries are grouped by block.

# Design failures

Each entry is a failure met while building Virlo, with its cause and the fix that went in.

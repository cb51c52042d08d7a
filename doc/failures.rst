Design failures
===============

Each entry is a failure met while building Nasrel, with its cause and the fix that was kept.

#pragma once

#include <cstdio>
#include <exception>
#include <string>

inline int &failures()
{
    static int count = 0;
    return count;
}

inline void check(const std::string &name, bool ok, const std::string &detail = "")
{
    std::printf("%s %s%s%s\n", ok ? "PASS" : "FAIL", name.c_str(), detail.empty() ? "" : ": ", detail.c_str());
    if (!ok)
        ++failures();
}

// True when the call throws and the message names what is wrong.
template <typename Call>
bool fails_naming(Call call, const std::string &text, std::string *message = nullptr)
{
    try {
        call();
    } catch (const std::exception &e) {
        if (message)
            *message = e.what();
        return std::string(e.what()).find(text) != std::string::npos;
    }
    if (message)
        *message = "no error";
    return false;
}

inline int finish()
{
    return failures() ? 1 : 0;
}

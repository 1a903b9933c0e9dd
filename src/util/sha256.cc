// SHA-256 digests
#include "util/sha256.hh"

#include "util/error.hh"

#include <openssl/evp.h>

#include <fstream>
#include <memory>

namespace imtau {

namespace {

class Digest {
public:
    Digest() : context_(EVP_MD_CTX_new(), EVP_MD_CTX_free)
    {
        if (!context_ || EVP_DigestInit_ex(context_.get(), EVP_sha256(), nullptr) != 1)
            throw Error("SHA-256: cannot start a digest");
    }

    void add(const char* data, size_t size)
    {
        if (EVP_DigestUpdate(context_.get(), data, size) != 1)
            throw Error("SHA-256: digest update failed");
    }

    std::string hex()
    {
        unsigned char value[EVP_MAX_MD_SIZE];
        unsigned int size = 0;
        if (EVP_DigestFinal_ex(context_.get(), value, &size) != 1)
            throw Error("SHA-256: digest failed");
        static const char digits[] = "0123456789abcdef";
        std::string text;
        for (unsigned int i = 0; i < size; ++i) {
            text += digits[value[i] >> 4];
            text += digits[value[i] & 15];
        }
        return text;
    }

private:
    std::unique_ptr<EVP_MD_CTX, void (*)(EVP_MD_CTX*)> context_;
};

}  // namespace

std::string sha256(const std::string& data)
{
    Digest digest;
    digest.add(data.data(), data.size());
    return digest.hex();
}

std::string sha256File(const std::filesystem::path& file)
{
    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw Error(file, 0, "cannot read file to hash");
    Digest digest;
    char buffer[1 << 16];
    while (in) {
        in.read(buffer, sizeof buffer);
        digest.add(buffer, static_cast<size_t>(in.gcount()));
    }
    return digest.hex();
}

}  // namespace imtau
